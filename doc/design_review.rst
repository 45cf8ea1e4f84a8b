Design review
=============

The ELKIN architecture went through a design review before any design work. Each
finding is a failing case, worked at the tt corner and 25 C with real loads
and parasitics, and the architecture was changed to fix it. The tables below keep
every finding with its severity, its fix and the test or run that covers it
today. A part that is not built yet has a ``brief:`` row in
``signoff/pending``, and that row carries any rule its builder must follow, so
you should read it before you start on the part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 11-stage inv_x1 ring (604.6 ps period) comes out at least 14 %
       fast from the alpha-power delay, 8 % slow from the effective-current
       estimate and 11 % fast from a solve with linearised charges.
     - high
     - The stage is solved as a one-node transient on the I-V and
       terminal-charge tables, with the supply charge booked through the
       pull-up's source and bulk terminals. The closed forms are reported
       beside the solve, which is compared with a direct one-stage transient
       before any ring.
     - ``elkin/stage.py`` solves the stage on the I-V and whole-charge
       tables and books the supply charge through every terminal on VPWR
       and VPB. The ``stage_inv`` and ``stage_nand3`` benches hold delay and
       slew to max(5 %, 2 ps) of a direct chain at 10 ps, the FO1 slew and
       300 ps (spec rows ``stage_error_inv`` and ``stage_error_nand3``), and
       record the supply charge per cycle. ``elkin stage`` reports the closed
       forms with their factors (``doc/stage.md``). The rings are the fixed
       point of that solve (``elkin/ring.py``), and the ``ring_inv`` and
       ``ring_nand3`` benches hold frequency and power to 10 % of direct
       rings of the committed netlists. At commit 6731789 the 11-stage inv_x1
       ring is predicted at 704.3 ps against 708.2 ps direct (+0.55 % in
       frequency, -0.69 % in power), and the 7-stage nand3_x1 ring at
       722.3 ps against 724.8 ps (+0.35 %, -0.15 %). The 604.6 ps of the
       failing case was not reproduced. ``tests/test_oscillator.py`` checks
       the direct frequency against 1 / (N (t_pHL + t_pLH)) of the same
       waveform.
   * - R2
     - A stack model with only the saturation law puts 2-high and 3-high
       NMOS stacks at V_G = 1.8 V 63 % and 128 % high.
     - high
     - Stacks are solved on the measured I-V tables, linear region included,
       with the fitted body-effect shift on every device above its rail.
     - ``elkin/stack.py`` solves stacks on the I-V tables with the fitted
       body-effect shift. The ``stack`` bench under ``signoff`` holds 2- and
       3-high NMOS and 2-high PMOS stacks at V_G = 0.9, 1.2 and 1.8 V to
       10 % of direct ngspice (spec row ``stack_current_error``), and
       ``tests/test_stack.py`` checks the solver against hand values and a
       direct run.
   * - R3
     - In nand3_x1 hidden A rising with (B, C) = (1, 0), the internal nodes
       charge slowly and every window doubling adds 0.13 to 0.40 fJ.
     - medium
     - Each measured edge follows a full toggle of the same input. The
       window ends once the output is within 1 % of its rail and the supply
       current is within 1 % of its peak excursion, and no earlier than five
       input ramps after the edge. It is doubled at most four times, and a
       window that never settles is an error. Slow-charging vectors are kept
       out of the doubling test and get their tail to 100 ns reported by
       vector.
     - The window rule is in ``elkin/arcs.py``. ``tests/test_energy.py``
       checks that doubling a settled inv_x1 window moves its energy by less
       than 0.1 fJ, and ``tests/test_hidden.py`` doubles the window of every
       hidden vector of the six cells at the middle slew. Four vectors move
       by 0.1 fJ or more (nand3_x1 A rising at (B, C) = (1, 0) is one), the
       test holds that set to the four found by measurement, and their tails
       to 100 ns are in ``doc/characterisation.rst``.
   * - R4
     - Converting ELKIN's energies into the kit's 1/2 C V^2 convention makes
       large-load entries agree whatever ELKIN measured, and a halved internal
       energy still passes 40 % per edge.
     - medium
     - The gate is the median error of rise plus fall, which needs no
       convention. Per edge, the 1/2 C V^2 terms are taken out of the kit's
       values, never added to ELKIN's.
     - Not built yet (``brief:bench_kit_power``).
   * - R5
     - Velocity saturation gives nand3 g_fall about 1.2 and p_fall about 2.1
       at mu = 2, so a test against the textbook 5/3 and 3 fails.
     - medium
     - The textbook test uses ideal series resistance as well as ideal
       capacitances. The real g and p are measured from a fanout sweep and
       reported beside the predicted ones.
     - ``tests/test_effort.py`` checks the textbook values of every built
       topology with ideal capacitances and ideal series resistance, and
       ``elkin effort`` reports the predicted and measured g and p
       (``doc/effort.md``). The fanout sweep gives nand3_x1 g_fall = 1.19
       against 0.98 predicted.
   * - R6
     - In a 3-high NMOS stack at V_G = 0.9 V the alpha-power law is 17 to
       30 % high, and a negative overdrive returns NaN.
     - high
     - Drive currents come from the tables, which cover subthreshold. The
       alpha-power law is fitted on a log scale with its threshold free and
       serves explanation and attribution only.
     - Drive currents come from the tables through ``elkin/stack.py``. The
       ``stack`` bench includes the 3-high NMOS and 2-high PMOS stacks at
       V_G = 0.9 V, and the ``tables`` bench checks the tables' currents at
       off-grid points (spec row ``tables_error``). The alpha-power fit
       is reported with its residuals in ``doc/device_fits.md`` and feeds
       no drive current.
   * - R7
     - A bench that renders the main build's deck never reads
       ``$SIGNOFF_NETLIST``, and a cache key of library, section and
       temperature ignores the header's options, seed and parameters.
     - high
     - Every bench deck includes ``$SIGNOFF_HEADER`` and
       ``$SIGNOFF_NETLIST`` verbatim. The cache key is the full deck text,
       with every included file and the ngspice version line.
     - ``tests/test_engine.py`` shows that a changed header line or a changed
       included netlist changes the cache key.
   * - R8
     - A ``load_energy_twice`` patch to ``elkin/energy.py`` leaves every
       deck hash unchanged, so cached energies hide it.
     - high
     - Decks print the raw integrals and static currents, the cache holds
       only printed values, and energy is recomputed from them on every run.
     - ``tests/test_energy.py`` shows that a change to ``elkin/energy.py``
       changes the Liberty with no new simulation. The fault itself is not
       built yet (``brief:fault_load_energy_twice``).
   * - R9
     - Writing every spec row at the start puts accuracy rows such as
       ``elkin:spec:ring_inv_freq`` on the pending list, so CI fails on
       every landing before the last.
     - medium
     - Spec rows land with the part they judge. Parts not built yet stand as
       ``brief:`` rows, which ``signoff`` ignores and CI prints.
     - ``tests/test_pending.py``, and the pending rule
       (``python -m elkin.checks.pending signoff/pending``) in every CI run.
   * - R10
     - An ss row that copies tt's nominal conditions and voltage maps fails
       the voltage check and scales switching power by 1.27, and an ss run
       would resize the cells (mu 3.31 at ss against 3.57 at tt).
     - medium
     - Only units and thresholds come from the tt header. Conditions and
       voltage maps come from the corner row, build paths carry kit and
       corner, and sizing stays at the tt fit.
     - Not built yet (``brief:corner_ss``, ``brief:corner_ff``).
   * - R11
     - Interpolating I-V tables linearly in L is 13 % off for
       pfet_01v8_hvt at L = 0.75 um.
     - medium
     - Tables are interpolated in 1/L.
     - ``elkin/tables.py`` interpolates in 1/L. ``tests/test_device_tables.py``
       checks the 1/L blend against a hand value that differs from a
       blend in L, and the ``tables`` bench holds interpolated currents and
       charges to 5 % of direct runs at L = 0.2 and 0.7 um (spec row
       ``tables_error``).
   * - R12
     - CharLib builds a new circuit for every point, about 9 hours of CPU on
       the full grid.
     - high
     - CharLib runs outside CI through ``elkin peer`` on a 3 by 3 subset,
       and the peer row stays pending until a recorded run exists.
     - Not built yet (``brief:peer_charlib``).
   * - R13
     - Recomputing energies in a fault copy would simulate every arc again
       (13 to 50 minutes).
     - high
     - Same fix as R8.
     - ``tests/test_energy.py``, as for R8.
   * - R14
     - On the kit's inv_1 index grid, 15 of 120 fall-delay midpoints miss
       5 % or 2 ps (6.6 ps off at 1.075 ns and 2.45 fF).
     - high
     - The twins keep the kit's index values and gain points between them by
       the same refinement as the team's cells.
     - Built for the team's cells (``tests/test_refine.py``). The twins are
       not built yet (``brief:twin_inv_1`` to ``brief:twin_mux2i_1``).
   * - R15
     - Refining every midpoint of every table costs about 20,000 transients.
     - medium
     - Refinement runs on one pilot arc per cell and edge, from a grid that is
       denser above 0.5 ns, with a cap on pilot runs per cell (see P4).
     - ``tests/test_refine.py`` for the team's cells. The twins are not built
       yet, as for R14.

Cases worked on the fixed architecture
--------------------------------------

Four more cases were worked through the architecture after the fixes above.
Two of them (P1 and P2) rest on reasoning and were not simulated. Their parts are not
built yet, so each stands as a rule in its part's ``brief:`` row.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Ring attribution. A common R_eff error (both devices 10 % weak)
       lengthens both delays by about 11 %, as a capacitance error does, so
       two delays cannot separate them.
     - medium
     - The attribution adds a common-R_eff candidate and puts the measured
       supply charge per cycle into the residual, because capacitance
       changes that charge and R_eff hardly does. It is tested with known
       R_eff, C_g and mu perturbations.
     - ``tests/test_ring.py`` plants N current 10 % low, P current 10 %
       low, both, C_g 10 % high and mu 10 % off in the inv_x1 ring, and each
       is named. Both devices 10 % weak and node capacitance 10 % high give
       the same delays (33.55 and 36.87 ps) and differ only in the supply
       charge (10.54 against 11.60 fC), which separates them. A mix of N
       10 % and P 5 % weak is named common R_eff rather than R_eff(N), a
       listed miss in ``signoff/pending``.
   * - P2
     - Short-circuit map. Total internal energy also holds the charging of
       the cell's own drain and Miller capacitance. An inv_x1 with a very
       fast input, 2 fF own output capacitance and a 10 fF load has about
       6.5 fJ internal against 32 fJ load, a false 20 %.
     - medium
     - Short-circuit energy is VDD times the conduction charge that passes
       from supply to ground, taken from the device channel currents without
       displacement current. One point is checked against a hand
       calculation.
     - Not built yet (``brief:report_short_circuit_map``).
   * - P3
     - Junction geometry. The kit's device subcircuits default ad, as, pd
       and ps to zero, so the area and field-sidewall junction capacitance
       vanish from every cell. The case holds in part: the model still
       charges the gate-edge sidewall, so a 1 um nfet_01v8 keeps 0.24 of its
       0.69 fF drain junction capacitance, about a third.
     - high
     - One rule in ``config/sky130.toml`` is used by every cell netlist. A
       terminal on a contacted net gets its own contacted strip 0.29 um
       long, and an uncontacted stack node is one 0.21 um strip shared by
       its two devices. Area is W times the strip length, and the perimeter
       of a contacted strip is 2 (W + length), with the gate edge counted as
       the kit's model expects.
     - ``tests/test_junction.py`` checks every netlist device against the
       rule, the drain junction capacitance against a hand calculation from
       the model card, and the zero-geometry remainder against the gate-edge
       term alone.
   * - P4
     - Pilot limit. A cap of 400 pilot runs a cell ends before one pass over
       a 10 by 9 table, which has 233 midpoints an edge.
     - high
     - The cap is 1,500 runs a cell, enough for every midpoint of the
       largest allowed 16 by 16 table on both edges (1,410). Reaching the cap
       with intervals still unchecked is an error. A centre midpoint that
       misses is split along the axis whose edge midpoints explain it best,
       so a slew-curved table does not gain loads it does not need.
     - ``tests/test_refine.py``. In the main job of commit fb13f55 inv_x1
       used 882 pilot transients and nand3_x1 534.

Device tables
-------------

The device stage changed the architecture in three ways: the sweep gained the kit's
model-bin edges and a denser length grid, current is blended between sizes on
a log scale in 1/W and 1/L, and charges are blended linearly in L. One
reviewer who had no part in that work read the specification and the device
design and worked cases through it with small ngspice decks at tt and 25 C,
using the product's own tables and stack solver. None of the findings was
fixed in the device stage itself, because each met a part that was not built
yet. The stage solve has since fixed D1, D4 and D6, and it solves the stack
nodes that D3 names with their own charges, and the rings on every input now
run through them. The wider body range has since fixed D2, and D5 stands as a
rule in ``brief:rings_low_vdd``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Current is interpolated linearly along V_DS on the 50 mV grid, but
       near threshold it bends within a few kT/q of V_DS = 0. On swept
       2/0.15 um devices at V_DS = 12.5 mV the table is 32 % low (NMOS) and
       20 % low (PMOS), and the nand3_x1 NMOS (1.95/0.15 um) is 22 % low at
       V_GS = 0.725 V and V_DS = 25 mV. The tables bench samples V_DS from
       0.125 V up, so it does not see this.
     - high
     - Fixed with the stage solve. The tables hold the output conductance
       gds, and current is interpolated along V_DS by a cubic Hermite step
       on gds from V_DS = 0 up. Below 0 V it stays linear, because ngspice
       gives a reversed device's gds in the swapped frame.
     - ``tests/test_device_tables.py`` holds the three cases to 5 % of
       direct op points. On the test session's tables they are now -1.9 %,
       -2.2 % and -1.1 %, where the linear step gave -29.8 %, -21.9 % and
       -11.9 %. ``tests/test_tables.py`` checks the Hermite step against a
       hand calculation off the grid and in the last interval.
   * - D2
     - nand3_x1 with A = B = 1.8 V and C = 0 settles with n1 at 1.505 V and
       n2 at 1.467 V, above the body-effect sweep's top V_SB of 1.0 V, so the
       stack solve of any state with a lower device off stops with an error.
     - high
     - Fixed. The threshold sweep runs to V_SB = 1.6 V (VDD - 0.2 V). The
       square-root law misses its 3 mV limit there on short NMOS devices
       (5.2 mV fitted and 4.8 mV unseen at 0.42/0.15 um), and the limit was
       kept. Where a size and drain miss it, the law plus its measured
       residual at the even tenths, linear between them, is the model, held
       to 3 mV on the odd tenths. The stage solve takes the law past 1.6 V
       for a node lifted by its gate's edge.
     - ``tests/test_stack.py`` solves a 3-high stack with its bottom device
       off and holds its current to 10 % of a direct op (its nodes, 61 mV
       high, are a listed miss). The ``ring_nand3_c`` bench runs the ring
       on C under ``signoff``.
   * - D3
     - Rings driven on B, C or all three nand3_x1 inputs push n1 and n2 to
       -0.47 V and up to +0.42 V, outside the tables and below V_SB = 0,
       and the ring then draws 20 to 39 % more energy than driven on A.
     - medium
     - The specification's ring drives input A, where n1 dips to -0.062 V.
       The stage solve keeps n1 and n2 as nodes with their own charges, and
       the tables now run from -0.5 V.
     - The ``stage_nand3`` bench drives input A, where a 10 ps input takes
       n1 from -0.12 to +0.44 V. The rings on B and C have been run once
       (``doc/rings.rst``), and the ring on C is under ``signoff``. No stage
       bench drives B or C.
   * - D4
     - inv_x1 driven by a 10 ps ramp with a fanout-of-1 load overshoots to
       2.101 V, past the tables' 2.0 V. The inv_x1 ring stays inside, with
       9 to 22 mV to spare over the corners worked.
     - medium
     - The device grid now runs 0.5 V past both rails (-0.5 to 2.3 V).
     - The ``stage_inv`` bench solves a 10 ps input, where the direct
       output peaks at 2.05 V.
   * - D5
     - At a VDD below about 1.32 V the gate sweep (0 to VDD) never reaches
       the threshold of a 10/1 um pfet_01v8_hvt at high V_SB, and a VDD
       that is not a whole number of 50 mV steps is refused.
     - medium
     - The gate span of the threshold sweep is set in the configuration
       (``[devices] threshold_gate_v``, 0.2 to 1.8 V at tt), and a threshold
       outside it stops the devices stage. The V_SB range and the grid
       step for lower-VDD corners stand as a rule in
       ``brief:rings_low_vdd``.
     - Not built yet (``brief:rings_low_vdd``).
   * - D6
     - The tables bench compares the instance's intrinsic charges and the
       junction and overlap capacitances off the grid, but not the whole
       terminal charges that a stage solve uses.
     - low
     - The whole charges are checked against a transient at sizes between
       swept ones as well as at swept sizes.
     - ``tests/test_charges.py`` steps the gate and the drain of the NMOS at
       1.95/0.15 um, the PMOS at 2.29/0.15 um and both at 1/0.2 um, and all
       four terminal charges agree with the transient within 0.46 % of the
       step's largest change (PMOS 1/0.2 um bulk on the gate step), where
       the bound is 2 %.

Cases worked on the device design and found sound: one sweep deck takes 10 s
and 81 MB, and all 30 decks take about 2.5 minutes on two cores; the tables
hold 271 MB in 303 files; qg and qd are within 0.52 % of their range at 14
sizes between swept ones, both cell sizes among them; current from V_DS =
0.125 V up is within 4.3 % everywhere checked; the 11-stage inv_x1 ring stays
inside the table's voltage range at tt, ff and ss.

Second round: the rings
-----------------------

A second review read the architecture of the rings and of the engine batching.
Its findings on the engine (R17 and R18) were fixed with the remaining four
cells.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A direct ring bench that stops after a time computed from the
       prediction errors on the nand3_pmos_long fault, because the prediction
       reads the sizing rule and stays at 0.725 ns while the patched ring runs
       at 1.340 ns. A crash is no catch for the faults check, and a clean
       ring 6 % slower than predicted errors the same way.
     - high
     - The run starts from the ring row's length and is doubled, at most
       three times, while fewer than 25 periods are seen. Only then is it an
       error, which names the deck.
     - ``tests/test_oscillator.py`` runs the patched netlist (1340.0 ps
       against 724.8 ps, measured after one doubling), an inv_x1 ring from a
       start that holds about 12 periods, and an even ring that fails after
       its last doubling. The ``[[fault]]`` entry expects
       ``spec:ring_nand3_freq`` to fail.
   * - R17
     - The cache key hashed the deck text with the absolute path of the cell
       netlist and of every included file. ``signoff`` plants each fault in
       a copy of the project in another folder, so every key missed there,
       and a fault whose build rewrites the Liberty from the cache would have
       simulated the whole job again.
     - high
     - The key replaces the project root by a fixed token, and hashes each
       included file by its content and its root-relative name. A build that
       must not simulate runs ``elkin --cache-only``, which fails on the
       first miss and names the deck.
     - ``tests/test_batch.py`` runs one session in the project, copies the
       project to another folder and runs the same characterisation there in
       cache-only mode, which gets one hit and no simulation. A cache-only
       run on an empty cache fails naming ``inv_x1 grid 1/1``, and a changed
       netlist in the copy changes the key.
   * - R18
     - One deck per cell and pass, with the cells characterised one after
       another, left one ngspice session running whatever ``--jobs`` was,
       and 63 model loads took about half of the two-cell job's CPU.
     - high
     - A session runs many arcs and points, with the measured pin, the side
       levels and the edge as parameters. The cells are refined side by side,
       a pass is split into as many sessions as there are workers while each
       keeps at least 200 transients, and the static states run at the head
       of a cell's first grid session. Device sweeps take three lengths a
       session. The main job's last line gives sessions, transients, model
       loading and total CPU.
     - ``tests/test_batch.py`` compares a batched session with separate ones
       for an inv_x1 arc and a nand3_x1 arc, fails a whole session on one
       broken point with that point named and nothing cached, and checks the
       split just past 200 and 400 transients. The main-job figures are in
       ``doc/characterisation.rst`` (Engine cost).
   * - R19
     - The fanout was defined as extra copies of the next stage's input,
       which reads as fanout 2 on the specification's rings while the direct
       bench runs fanout 1, a 30 % frequency error on inv_x1.
     - medium
     - The fanout is the number of next-stage inputs on each node, default
       1, and the prediction and the direct run take the same value.
     - ``elkin ring`` runs ring_inv at fanout 1 and 4 on both sides. At
       fanout 4 the prediction is 1953.3 ps against 1953.7 ps direct.
       ``tests/test_oscillator.py`` checks that fanout 4 slows a direct ring.
   * - R20
     - In a one-node stage solve a scale on C_g and one on C_d add charge to
       the same node, so one ring cannot tell them apart, and a test of
       C_g 10 % high passes only because the candidate reproduces itself.
     - medium
     - One ring names node capacitance as one candidate. With a second ring
       of the same cell at another fanout, node capacitance is split into
       C_g and C_d.
     - ``tests/test_ring.py``: C_g 10 % high on one ring is named node
       capacitance (+7.6 %), and C_g and C_d 10 % high are each named with
       the fanout-1 and fanout-4 rings.
   * - R21
     - The hidden_wrong_state fault was aimed at nand3_x1 A with (B, C) =
       (1, 0) against (0, 1). After the full toggle that every measured edge
       follows, the two differ by under 0.5 fJ, inside the bound, and a patch
       that left one ``when`` without a table could look caught through a
       bench that refuses the library.
     - high
     - The fault swaps the tables of mux2_x1 S at (A0, A1) = (0, 0) and
       (1, 1), so every ``when`` keeps exactly one table. Measured after the
       toggle at 0.5 fF, S falling gives 27.88 against 22.58 fJ at 450 ps
       and 29.67 against 24.70 fJ at 1.35 ns, the two slews the bench
       checks (``tests/test_hidden.py`` on the code of commit 89614be with the
       test session's device fit).
     - ``tests/test_hidden.py`` measures the pair at the slews the energy
       bench checks and writes the patched library through the Liberty
       checks, and ``signoff`` catches the fault with ``hidden_mux2_x1``.

Third round: the landed project run as a user
---------------------------------------------

Three faults were found by running the landed project at commit 7bfc1e1 as a
user would. The first lost data without a message, and the other two left
rings short that a shuttle team draws besides the two of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Two ``elkin ring`` commands started at once in one checkout used the
       same run folders. The inv_x1 ring read the nand3_x1 ring's log,
       reported its period (943.55 ps against 887.92 ps alone) and cached it
       under its own deck hash, with measurements of nodes its deck does not
       have. A truncated cache entry gave a bare traceback.
     - high
     - Each process claims its run folders with a lock file beside each.
       Every deck echoes 16 digits of its key and its name, and output that
       lacks it, carries another deck's, or names a measurement that its deck
       does not is refused before caching. A cache entry that cannot be read
       or fails those checks is moved aside and simulated again, or is an
       error under ``--cache-only``. A ring of the command line writes its
       report under its own name.
     - ``tests/test_engine.py``: two processes running different decks in one
       build folder, another deck's log, a log with no identity, an unknown
       measurement, a truncated and a foreign cache entry, and the folder
       claim just past one held folder.
   * - U2
     - ``elkin ring --cell nand3_x1 --stages 7 --pin C`` stopped after its
       direct run, because its stack nodes pass the body fit's 1.0 V of V_SB
       (D2), and the rings on nor2_x2 and aoi21_x1 had never been solved.
     - high
     - D2 is fixed as its row says. The stage settles its DC state at a
       doubling step and starts each PMOS stack node at VDD, and
       ``elkin ring --every-input`` runs every inverting cell on each input.
       The nand3_x1 ring on C is a configured ring and a ``signoff`` bench.
     - ``ring_nand3_c_freq`` and ``ring_nand3_c_power`` under ``signoff``,
       and the figures of every input in ``doc/rings.rst``.
   * - U3
     - With the inv_x1 ring's N current 10 % low and its P current 5 % low,
       the attribution named common R_eff, because it fits one candidate at
       a time.
     - medium
     - R_eff(N) and R_eff(P) are fitted together beside the single
       candidates, and the pair is named when it leaves under a third of the
       best single residual and that residual is above 0.2 % rms.
     - ``tests/test_ring.py``: the mix in both orders names the pair, the
       rule just past both of its limits, and a direct ring of a copy of
       inv_x1 with its PMOS 10 % narrow names mu -8.33 %.

Fourth round: hidden power under signoff
----------------------------------------

One disagreement was found when the library with hidden power was first signed
off, at commit 75da589.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ``signoff`` failed the energy items of nand3_x1 A, nor2_x2 A and
       aoi21_x1 B1. It starts each edge from the DC operating point, where a
       floating internal node is not yet charged, and gave 9.503, 6.217 and
       5.141 fJ for rise plus fall, against 0.0886, 0.63 and 0.3995 fJ in the
       library, which measures after a full toggle of the same input.
     - medium
     - The design's definition stands (architecture, Characterisation, and
       R21). The three items stand in ``signoff/pending`` as tool rows, and
       the pending rule admits a ``tool:`` row for a named energy item only,
       never for a timing item or a key with ``*``.
     - The energy bench's ``hidden_CELL`` rows judge the same tables against
       the bench's own deck after a toggle, and ``tests/test_pending.py``
       holds the pending rule.

Fifth round: OpenSTA on the rings and the timed paths
-----------------------------------------------------

R23 and R24 were settled in the design review before these parts were
built. The others were found while they were built, on 2026-12-21. The first
run of the path bench, ``signoff sim signoff/elkin.toml paths`` at commit
5f7f8fe on the library of commit 228a17b, found T1 and T2, both on
``path_fanout``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The 7-stage nand3_x1 ring written with ``1'b1`` side ties. OpenSTA
       disables the B and C arcs and breaks the loop, so every A pin reads
       slew 0 and the tie pins keep the default input activity.
       ``report_power`` gave 399.1 uW against 366.6 uW direct.
     - high
     - Side inputs are ports held by ``set_case_analysis`` with zero
       activity, activity is set on the ring's outputs only, and the spec
       rows ``sta_power_slew_*`` fail if any loop pin's slew is zero or more
       than 25 % from the direct ring's, with a zero-slew pin named in the
       bench's log.
     - ``tests/test_sta_power.py``: the ring with constant ties names every
       zero-slew pin and misses (398.8 uW), and the slew figure just inside
       and just past 25 % in both senses.
   * - S1
     - With the side ports held by case analysis, OpenSTA still computes a
       slew through each held side arc and keeps the largest at each pin.
       Every loop pin of the nand3_x1 ring on A read 66.29 ps rising, the
       slew of the C arc, against 47.33 ps direct (+40.1 %), and
       ``report_power`` looked up every stage's energy at that slew.
     - medium
     - ``tcl/ring_power.tcl`` disables the side arcs of every cell except the
       one whose loop arc OpenSTA broke, whose output slew is given by
       ``set_assigned_transition``. The loop slews then land within 3.5 % of
       direct in all three rings.
     - ``tests/test_sta_power.py``: no loop pin of the nand3_x1 ring reads
       55 ps or more, and the rows ``sta_power_slew_*`` of the three ring
       benches under ``signoff``.
   * - R24
     - OpenSTA's ``write_sdf`` writes ``(min::max)`` triples with no typical
       value, and Icarus Verilog annotates nothing from them unless it is told
       which value to take. ``vvp`` prints ``SDF ERROR ... Chosen value not
       defined`` and exits 0, and the path runs on the models' own specify
       delays. Compiled without ``-Tmax``, path_nand_c at 0.01 ns gave 676 and
       854 ps against 280.128 and 312.026 ps annotated (Icarus 13.0, code of
       commit 5f7f8fe). INTERCONNECT entries fail the same way without
       ``-ginterconnect``, and ``vvp`` drops a COND entry without a word
       unless it runs with ``-sdf-warn``.
     - high
     - The bench compiles with ``-gspecify -ginterconnect -Tmax``, runs
       ``vvp`` with ``-sdf-warn`` and fails on any line of either log that
       holds an error or a warning. The cells' models are copied at 1 fs
       precision, because ``vvp`` rounds each annotated delay to its module's
       precision (1 ps), which on four arcs can reach 2 ps.
     - ``tests/test_path_bench.py`` reads captured ``vvp`` logs with an
       ``SDF ERROR`` (compiled without ``-Tmax``) and an ``SDF WARNING`` (a
       COND entry), each of which would read as a clean log with delays, and
       fails both. Three paths match OpenSTA within the SDF's rounding.
   * - T1
     - The SDF simulation of path_fanout missed OpenSTA by 1.07 to 2.05 ps
       (232.454 against 234.502 ps at 0.01 ns, din rising), where the SDF's
       rounding allows 0.0025 ps. OpenSTA writes the non_unate arc of mux2_x1
       S as one IOPATH, its rise delay from S falling and its fall delay from
       S rising, while the ties (A0, A1) = (0, 1) make S positive.
     - medium
     - With T2's fix, S has a positive arc at (0, 1) and a negative one at
       (1, 0), each written under its ``COND``, and OpenSTA reading the SDF
       back gives its own arrival to within 0.30 of the rounding. Icarus
       Verilog 13 takes no ``COND`` entry, so its simulation of path_fanout
       runs those arcs on the models' ``specify`` delays (510.166 against
       168.262 ps at commit 720fa99). That part stays open as a ``tool:`` row.
     - Spec row ``sdf_read_back`` under ``signoff``, and
       ``elkin:spec:sdf_annotation`` on ``signoff/pending``.
       ``tests/test_path_bench.py`` holds path_fanout as a strict xfail of the
       SDF simulation.
   * - T2
     - OpenSTA timed path_fanout 37.1 % slower than its direct run at
       0.01 ns, din rising (234.50 against 171.05 ps), and 30.8 % at 0.35 ns.
       Its mux2_x1 S stage took 148.2 ps in OpenSTA and 100.7 ps direct. The
       library held one delay table for each pin, the slowest side state at
       each grid point. At 0.08 ns and 9.3 fF the characterisation of commit
       228a17b gives S to Y 103.6 ps (S rising) and 122.9 ps (S falling) at
       (A0, A1) = (0, 1), the state of the path, and 148.3 and 153.4 ps at
       (1, 0), which the table held. aoi21_x1 B1 at (A1, A2) = (0, 0) was
       slower in its table too (96.9 against 76.5 ps for Y rising, at 0.08 ns
       and 11.4 fF).
     - high
     - A pin gets a timing group per side state, with its ``when`` and
       ``sdf_cond``, where a state lies below the slowest by more than the
       arc bound at any grid point. That is aoi21_x1 B1 and mux2_x1 S.
       path_fanout then comes within 2.8 % of direct, and the worst path
       error is 4.32 % (commit 720fa99).
     - Spec row ``paths`` under ``signoff``, the ``arcs`` check of each state
       group, and ``tests/test_state_timing.py``: states just past and just
       inside the bound and the 2 ps floor, in both orders, and groups whose
       whens clash or that lack an ``sdf_cond``.

Sixth round: engine counts and time steps
-----------------------------------------

R26, R27 and R30 were settled in the design review before this part was
built. E1 was found by the step study of 2026-12-21 (``python -m
elkin.stepstudy`` at the code of commit 304ede7).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A budget test on inv_x1's pilot arc alone passes with a 3 ps cap put
       back on full points (grid, hidden, energy windows), because pilots take
       their own step.
     - high
     - The budget sample holds full points of inv_x1 and mux2_x1 at the
       slowest slew with the least and greatest load, one hidden vector of
       mux2_x1 and the first-pass midpoints of inv_x1's pilot arc. Its Newton
       iterations under the configured rows are the study's figure, 390,118.
     - ``tests/test_step.py``: the sample within its figure, and a 3 ps cap
       on its full points alone past it (544,066).
   * - R27
     - ngspice's counts add up over every analysis until ``reset``, and an
       ``op`` or ``dc`` gives iterations with no time points.
       ``decks/devices.sp`` runs several ``dc`` between resets and
       ``decks/energy_check.sp`` an ``op`` then a ``tran``, so a reading after
       each analysis counts them two or three times.
     - high
     - The engine prints a reading before each ``reset`` and at the end of
       the control block, echoes a marker at each reset, and books each
       reading less the previous one of the same circuit to the point that
       was current when the circuit began.
     - ``tests/test_counts.py``: a ``dc`` then a ``tran``, and an ``op`` then
       a ``tran``, in one circuit against the same analyses in two decks
       (a reading after each analysis would give 4,155 and 4,035 Newton
       iterations where 4,092 and 4,032 are right), the engine's booking of
       a deck against ngspice's own reading of it, and missing, repeated,
       fractional and negative counts, each of which fails the session.
   * - R30
     - The 1f1a5db ``.ci/run`` took 2,485 s on two cores. A count target on
       the team cells' accepted points leaves out rejected points,
       iterations, the tests' and benches' runs and the stage bench, so CI
       could reach 53 to 61 minutes while every count target passed.
     - high
     - Every process under ``.ci/run`` leaves its counts in a ledger, and
       ``python -m elkin.checks.projection`` projects the run's minutes on
       two cores from all of them with the constants of the slowest run on
       record, failing past 55 minutes or on a missing part.
     - ``tests/test_projection.py``: a worked three-part ledger, projections
       of 54.99, 55.00 and 55.01 minutes, each missing part and garbled
       counts, and the projection step of ``.ci/run``.
   * - E1
     - Against a 0.25 ps reference, the arc transients of commit 1f1a5db
       (3 ps cap, ngspice's default trtol of 7) read pin capacitance 0.42 %
       off (0.42 of its 1 % bound) and energy up to 0.50 of max(5 %,
       0.5 fJ), at fast input ramps taken in 1.7 ps steps. The error was in
       ``meas ... integ``, which draws a trapezoid through the time points,
       not in the solution.
     - medium
     - The deck reads each charge from an integrator stepped by the
       circuit's own method. The same 3 ps steps then read capacitance
       within 0.001 of its bound and energy within 0.19.
     - The step study's table in ``doc/characterisation.rst`` (Engine cost),
       and ``tests/test_step.py`` on five of its points.

Seventh round: slow supply tails
--------------------------------

R31 was settled in the design review before this part was built. E2 was found
by the cause reading of R31 (``python -m elkin.tails cause`` on the code of
this round).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - nor2_x2 B rising with A = 0 at 30 ps and 8.42 fF gives 5.02, 5.67,
       6.15, 6.57 and 6.89 fJ over windows of 0.3, 1, 3, 10 and 30 ns after
       the edge, and the library holds 5.45 fJ. The window doubling check
       ran on hidden vectors only, and the settle rule (supply current
       within 1 % of its peak excursion) cannot see a creep of tens of nA.
       So arcs whose energy depends on the window by more than the 0.5 fJ
       bound went unreported.
     - high
     - Every arc-edge-state is read at twice its settled window at the four
       corners and the middle of its starting grid, and every hidden vector
       at three slews, in the transients of the main job. Every slow-tail
       vector is reported with its energy at the settled window, at twice it
       and to 100 ns (``doc/characterisation.rst``, Slow tails). The cause
       was read on nor2_x2 B, where the n-well junctions of p1 account for
       the tail, and the energy bench prints the slow tails it meets.
     - ``tests/test_tails.py``: changes of 0.0999 and 0.1001 fJ in both
       orders of the two windows, a missing or garbled second integral,
       the check finding nor2_x2 B (A = 0) and not inv_x1 A on simulated
       points, and the hand check of the tail to 100 ns against the junction
       charge of p1 within 20 %. ``tests/test_energy_bench.py``: the bench's
       own slow-tail reading on either side of 0.1 fJ and in both orders.
   * - E2
     - The stage solve scales a contacted strip's junction by the area of a
       device's own strip. On a shared strip the gate-edge sidewall keeps
       its full length, so p1 of nor2_x2 gets 0.645 of the junction charge
       that a sweep of its own geometry gives between 0.75 and 0.63 V.
     - medium
     - Not fixed in this round. The device tables would have to carry the
       gate-edge sidewall apart from the area and the isolation edge. Fixed
       in the eighth round.
     - ``tests/test_tails.py::test_stage_junction_of_p1_matches_its_own_sweep``,
       a strict xfail in this round, which passes since the eighth.

Eighth round: ring edges and mux2_x1
------------------------------------

R28 and R29 were settled in the design review before this part was built.
E3 to E6 were found while it was built, by reading the stage solve against
the direct rings and ``signoff sim`` runs of the ring benches on the working
tree of this round, and E7 by the ``.ci/run`` of commit 3f1cc89.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - In the 7-stage nand3_x1 C ring, node n2 of a stage reads 1.045 V
       when C has left its rail by 1 % of VDD, 1.227 V after gate coupling,
       and 1.064 V at C's 50 % crossing, falling 30 mV a picosecond there.
       Reading at the 50 % crossing leaves 1 mV of a 20 mV test.
       ``Solver.run`` also handed a start state to ``settle()``, whose steps
       grow to 1 ms, so it returned the DC state.
     - high
     - Nodes are compared where the input has left its rail by 1 % of VDD,
       in the direct ring, the ring prediction, the stage bench and the
       tests. A solved edge takes a given start state as it is.
     - ``tests/test_carry.py``: a start state returned unchanged at time
       zero, and C of nand3_x1 falling and then rising, whose carried n1
       and n2 come within 2.2 mV of a direct transient at that instant while
       a DC start is 430 mV off. ``tests/test_stage_bench.py`` holds the
       stage bench's solve to the same test. The ring benches print
       ``node_error_mv``.
   * - R29
     - mux2_x1's g was defined against the output inverter's effort with
       C_in from the input inverter, so the prediction would be off by 2 to
       3 from the fanout sweep. ``Stage.internal`` refused any device gated
       by an internal net, so no mux2_x1 ring or stage row could run.
     - high
     - mux2_x1 is one stage whose free nets include sb, m, a0b and a1b. Its
       g and p are defined as for any cell, with C_in the whole gate width
       on the pin, and predicted from that stage against the fanout sweep.
     - ``tests/test_effort.py``: predicted against measured g and p of A0
       and S within 30 %, which both wrong definitions miss by 2 to 3.6
       times. Spec rows ``ring_mux2_s_freq``, ``ring_mux2_s_power``,
       ``ring_mux2_s_edges`` and ``stage_error_mux2_x1``.
   * - E3
     - Every edge of a ring started from a DC settle. nand3_x1's stack
       nodes then sat at 1.56 and 1.53 V before the C ring's falling edge,
       where the rising edge had left them at 1.07 and 1.03 V, and the
       per-edge delays of the every-input rings came out 3 to 6 % off in
       opposite senses that cancel in the period (run of commit ef1e43e).
       With the nodes carried, the edges still came out 2 to 5 % fast on
       every ring with a shared strip, because of E2, and up to 2.2 % off
       with E2 fixed, because of E5.
     - high
     - Each edge starts from the nets the opposite edge left, held over the
       time between on the same tables, and E2 and E5 are fixed (see
       below). Each frame is placed by its driving edge's 10 % crossing,
       because placed by its first departure each frame began earlier than
       the last once the Miller dips grew. Each configured ring holds both
       edges to max(5 %, 2 ps).
     - Spec rows ``ring_*_edges`` for all six configured rings, and the
       every-input table in ``doc/rings.rst``.
   * - E2
     - (Seventh round.) The stage solve scaled a contacted strip's junction
       by area, which gave node p1 of nor2_x2 0.645 of its own junction
       charge.
     - medium
     - Fixed. One more session of the devices stage splits the drain
       junction into area, side and gate-edge parts, and the stage builds
       each side's junction from the netlist's ``ad`` and ``pd``.
     - ``tests/test_tails.py::test_stage_junction_of_p1_matches_its_own_sweep``
       (ratio 1.000), ``tests/test_carry.py`` (the split against hand values).
   * - E4
     - With carried starts the supply charge between two edges was booked
       as the leakage of the start state times the gap. That state is no
       DC state: n1 and n2 of nand3_x1 still creep, and the "leakage" came
       out at 1.29 uA, so ring_nand3_c's power moved with the end of the
       solve windows and read 5.6 % low. The windows also ran on to the end
       of the driving trace, so each pass lengthened them.
     - medium
     - The supply charge between two edges is that of the hold itself, or
       minus what a solve booked after the next frame began. A solve ends
       once its input has settled within 0.01 % of VDD, not at the end of
       the driving trace. ring_nand3_c's power now comes within 0.2 %.
     - ``tests/test_carry.py``: the overlap and the gap against hand values,
       and the cycle charge within 0.1 % for windows ending at 0.1 % and at
       0.01 % of VDD.
   * - E5
     - The charge tables hold V_SB = 0 only, and charges were read at the
       unshifted V_GS. A transmission-gate PMOS of mux2_x1 with both ends at
       0 V and its well at VDD took 6.683 fC of gate charge for a 0 to
       1.8 V gate swing, where ngspice gives 4.012 fC. mux2_x1's stage bench
       missed by 3.04 times the bound (S, output rise), the predicted g of S
       rising came out 21 % above the fanout sweep, and ring_mux2_s's power
       8.3 % low.
     - high
     - The devices stage sweeps the intrinsic charges over V_GS and V_SB,
       and the stage solve moves each device's charges to its own V_SB and
       past the grid's lowest V_GS. The PMOS now takes 4.022 fC, and
       ring_mux2_s's edges come within 0.1 %.
     - ``tests/test_carry.py::test_transmission_gate_pmos_gate_charge_against_ngspice``
       (within 10 % of ngspice), spec row ``stage_error_mux2_x1``.
   * - E6
     - OpenSTA weights every ``internal_power`` group of an output by the
       Boolean difference of its function with respect to the related pin,
       not by the group's ``when``. With A0 = 1 and A1 = 0 held by case
       analysis it takes the mean of mux2_x1's two S groups, so
       ring_mux2_s reads 10.40 % below its direct ring in OpenSTA.
     - medium
     - Not fixed; it is OpenSTA's. ring_mux2_s carries no ``sta_power`` row,
       and its loop-slew row stands.
     - ``tests/test_sta_power.py::test_opensta_takes_the_mux_select_tables_of_the_held_state``,
       a strict xfail listed in ``signoff/pending``.
   * - E7
     - The CI projection counts ngspice alone. The ``.ci/run`` of commit
       3f1cc89 took 2,442 s on two cores against a projection of 30.7
       minutes, because the stage solves of this round run in Python (the
       main job's CPU rose from 953 to 1,904 s).
     - medium
     - Not fixed. The measured time stands beside the projection in
       ``doc/characterisation.rst`` (CI projection), and the run stays within
       the 60 minutes of CI.
     - The CI projection table.
   * - E8
     - (After the eighth round.) The documents offered the Tail column as a
       general correction, gave the toggle no length, and hid why Yosys needs
       ABC's classic mapper.
     - medium
     - Those three places corrected.
     - No test: documents only.
