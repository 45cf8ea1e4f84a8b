Rings from their devices
========================

ELKIN predicts a ring oscillator from the device tables and fits alone. The
ring's cell is sized by the stack rule at the fitted mu, never read from its
netlist, so a netlist that departs from its design shows up as a ring miss.
The prediction is checked against a direct ngspice transient of the committed
netlists, every stage delay and picojoule is traced to the table or fit that
gives it, and a difference between the two is attributed to a device
parameter.

Prediction
----------

A ring of N identical inverting stages settles into a periodic state in which
every stage sees the same falling and rising input edges, each produced by
the stage before it and loaded by the stage after it. ``elkin ring`` finds
that state as the fixed point of the stage solve (``doc/prediction.rst``).
One pass solves the falling output edge with the last rising output as its
input, and then the rising output edge with that falling output as its input.
Each edge is loaded by the next stage's gate charge, with the next stage's own
nets taken from the other edge of the pass before and moved in time so that
its input edge lands where this output is expected. Passes repeat until no
delay or slew moves by 0.01 ps. Reaching 20 passes is an error.

Each edge is solved in its own time frame, in which the driving edge passes
10 % of its swing 40 ps in (the first pass's ramp leaves its rail 5 ps in). A
level well into the swing places the frame, because a driving edge first
leaves its rail in a Miller dip that begins as soon as its own input moves. The fixed
point holds the stage's internal nets as well as its input waveform. Each
edge starts from the nets that the opposite edge left, held over the time
between with the input at its level (see Logical effort and the stage
solve, Stage solve), and never from a DC settle. The first edge of the first
pass alone starts from the DC state. A ring so short that a stage's input
leaves its rail (by 1 % of VDD) before its output has settled within 1 % of
VDD is refused with an error that gives the overlap.

A node spends ((N + 1) / 2) t_pHL + ((N - 1) / 2) t_pLH high, because an edge
that leaves it rising passes (N + 1) / 2 falling and (N - 1) / 2 rising stages
before it returns falling. That fixes where each edge's frame sits in the
period, and so how long the nets are held between the edges.

The figures follow from the two edges:

* Period T = N (t_pHL + t_pLH), frequency 1 / T.
* Supply charge per cycle of one stage: the supply charge of both edge solves
  (channel current of every device on VPWR and VPB plus the change of their
  terminal charges, so the pull-up's source and bulk are booked) plus the
  supply charge of each hold up to the next edge. Where a solve runs past
  the start of the next edge's frame, the charge it booked after that start
  is taken off again, because the next solve books it.
* Energy per cycle E = VDD times that charge, and average power N E / T.

The stack nodes of the prediction are compared with the direct ring where
the stage's input has left its rail by 1 % of VDD, on both edges, because
gate coupling moves them by about 180 mV during the input ramp. The direct
ring reads every internal net of stage x1 at that instant, and the ring
bench prints the worst difference as ``node_error_mv``.

The fanout is the number of next-stage inputs on each node, default 1, and
the prediction and the direct run take the same value (design review R19).
With fanout F each node drives the next ring stage and F - 1 copies of the
cell on the same pin, whose outputs carry only their own drains. The copies
are solved beside the stage at every pass, their gate charge loads the node
and their supply charge is booked with the stage's.

The rings of the specification are rows of ``config/sky130.toml``:

.. list-table::
   :header-rows: 1

   * - Ring
     - Stages
     - In the loop
     - Side inputs
     - Fanout
     - Second fanout
   * - ring_inv
     - 11 x inv_x1
     - A
     - none
     - 1
     - 4
   * - ring_nand3
     - 7 x nand3_x1
     - A
     - B and C at VPWR
     - 1
     - none
   * - ring_nand3_c
     - 7 x nand3_x1
     - C
     - A and B at VPWR
     - 1
     - none
   * - ring_nor2_b
     - 7 x nor2_x2
     - B
     - A at VGND
     - 1
     - none
   * - ring_aoi21_a1
     - 7 x aoi21_x1
     - A1
     - A2 at VPWR, B1 at VGND
     - 1
     - none
   * - ring_mux2_s
     - 7 x mux2_x1
     - S
     - A0 at VPWR, A1 at VGND
     - 1
     - none

ring_nand3_c drives the input at the bottom of the stack, where n1 and n2 are
left at about 1.07 and 1.04 V by the rising output while C is low (design
review D2). ring_nor2_b and ring_aoi21_a1 are the worst edges of the
every-input rings before the nodes were carried, and ring_mux2_s is the one
cell with stages inside it. The direct runs start at 40 ns (ring_nand3_c,
ring_nor2_b and ring_aoi21_a1) and 60 ns (ring_mux2_s), so each sees 25
periods without a doubling.

Each configured ring holds its frequency and power to 10 % of the direct
ring, and both edges, t_pHL and t_pLH, to max(5 %, 2 ps) of the direct mean
over the stages. The ring bench prints the worse edge as
``edge_error_ratio`` (spec rows ``ring_*_edges``, at most 1.0).

Any other ring is predicted from the command line, for example
``elkin ring --cell nand3_x1 --stages 9 --pin C --fanout 2``, and its report
is written under its own name (``build/sky130/tt/ring/ring_nand3_x1_9/``), so
it leaves the configured rings' report alone. Side inputs
default to the first state, in input order, under which the output inverts
the loop pin, and ``--side B=1`` sets one by hand. ``--no-direct`` predicts
without the direct run.

Direct ring
-----------

The direct run (``decks/ring.sp``, ``elkin/oscillator.py``) places N
instances of the committed netlist in a loop, feeds every cell and well from
one supply, and starts from ``.ic`` with the nodes alternating 0 and VDD. It
counts the rising crossings of the first node before it measures anything.
The first five periods are discarded, and frequency and average supply
current are taken over the next twenty whole periods. Each stage's t_pHL and
t_pLH come from the first crossings of every node after the window starts.
The transient is 1 ps at most per step. A quarter of that step moves the
11-stage inv_x1 ring's frequency by 0.025 %.

The length of the run does not depend on the prediction (design review R16).
It starts at the ring row's ``start_ns`` and is doubled, at most three times,
while fewer than 25 periods are seen. Only then is it an error, which names
the deck. A ring far from its prediction, such as the planted fault below,
gives a measured miss rather than an error.

The same deck runs under ``signoff`` in the benches ``ring_inv``,
``ring_nand3`` and ``ring_nand3_c`` (``elkin/checks/ring_bench.py``), with
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` as its include lines.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Limit
   * - ``ring_inv_freq``, ``ring_nand3_freq``, ``ring_nand3_c_freq``
     - frequency, predicted against direct
     - 10 %
   * - ``ring_inv_power``, ``ring_nand3_power``, ``ring_nand3_c_power``
     - average supply power, predicted against direct
     - 10 %

These rows are accuracy gates. They can never stand on ``signoff/pending``.

Ring power in OpenSTA
---------------------

``elkin ring`` also writes each ring as a structural Verilog netlist of its
cell, ``build/sky130/tt/ring/RING.v``, and a second fanout as
``RING_fanout4.v``. The netlist holds the direct deck's stages, fanout copies
and node names (stage ``xK`` drives ``yK``, copy ``xloadK_C`` hangs its output
on ``openK_C``), and every side input is a port of the module, never a
``1'b1`` constant.

Each ring bench runs ``tcl/ring_power.tcl`` on its own copy of that netlist
with the written library. The script holds the side ports by
``set_case_analysis`` with zero activity, sets two transitions per direct
period on every stage and copy output (``set_power_activity -density`` in
transitions per ns) and reads ``report_power``'s total. The figure
``sta_power_error_pct`` compares that total with the direct ring's average
supply power.

A ring is a combinational loop, so OpenSTA's levelizer disables one arc of it
and reports it as ``loop`` in ``report_disabled_edges``. In all three rings
it is the loop arc of ``x0``, so no arrival reaches ``x0/Y``. That pin takes
0 ps in the inv_x1 ring, where ``x0`` has no other arc, and in the nand3_x1
rings the slew of the side arcs that case analysis holds (66.29 ps rising on
A, 55.95 ps on C). The bench gives ``x0/Y`` the direct ring's slews of node
``y0`` with ``set_assigned_transition``, and this is the run that is judged.
It runs again with twice those slews, and once with OpenSTA's own choice, to
show that the total does not rest on it.

OpenSTA still computes a slew through an arc that case analysis holds, and
keeps the largest slew at each pin. With the side arcs in place, the
nand3_x1 C arc (61 to 66 ps at any input slew) set the rising slew of every
loop pin of the ring on A to 66.29 ps, against 47.33 ps direct (+40.1 %).
``report_power`` reads the largest slew, so every stage's internal energy was
looked up at the wrong slew. The script therefore disables the side arcs of
every cell except ``x0`` with ``set_disable_timing``. Note that ``x0`` must
keep them. In a probe on 2026-12-21 with every arc of ``x0`` disabled,
OpenSTA reported no internal or switching power for the ring at all. The script stops with an error if the
loop is not broken at exactly one arc or moves when the side arcs go.

The bench compares each loop pin's largest rising and falling slew with the
direct slew of the node that drives it, and prints the worst error as
``sta_power_slew_error_pct``. A pin that reads no slew counts as 100 % short
and is named in the bench's log. The figure is printed rather than raised, so
that a ring with a planted fault (``nand3_pmos_long`` slows the direct ring's
slews to 101.4 ps) still reports every figure. Ties written as constants miss
this check, as design review R23 found. With ``1'b1`` on B and C the nand3_x1 ring is broken at
``x6``, every A pin reads 0 ps, and the total comes to 398.8 uW
(``tests/test_sta_power.py``).

The figures below come from ``signoff sim`` runs of the three benches on
2026-12-21 at commit 2ab632d, with the library of the main job.

.. list-table::
   :header-rows: 1

   * - Ring
     - Direct (uW)
     - OpenSTA (uW)
     - Error
     - Break at twice
     - Break at OpenSTA's own
     - Worst loop slew
   * - 11 x inv_x1
     - 298.43
     - 299.56
     - +0.38 %
     - -0.36 %
     - +0.53 %
     - x8/A rising, -3.44 %
   * - 7 x nand3_x1, A
     - 366.61
     - 367.39
     - +0.21 %
     - -0.49 %
     - -0.09 %
     - x4/A falling, -1.02 %
   * - 7 x nand3_x1, C
     - 392.18
     - 395.16
     - +0.76 %
     - -0.21 %
     - +0.04 %
     - x2/C rising, -3.16 %

The two break columns give how far the total moves from the judged run.
The script without its ``set_disable_timing`` step gave the ring on A
365.12 uW (-0.41 %) in a probe on 2026-12-21 with the same netlist and
library. The wrong slew
moved the total by only 0.6 % there, because the written internal energy of
nand3_x1 changes little between 47 and 66 ps, and the loop slew check is what
catches it.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Limit
   * - ``sta_power_inv``, ``sta_power_nand3``, ``sta_power_nand3_c``,
       ``sta_power_nor2_b``, ``sta_power_aoi21_a1``
     - OpenSTA's ring power at the direct frequency, against direct
     - 10 %
   * - ``sta_power_slew_inv``, ``sta_power_slew_nand3``,
       ``sta_power_slew_nand3_c``, ``sta_power_slew_nor2_b``,
       ``sta_power_slew_aoi21_a1``, ``sta_power_slew_mux2_s``
     - worst loop pin slew in OpenSTA, against direct
     - 25 %

ring_mux2_s has no ``sta_power`` row. OpenSTA weights every
``internal_power`` group of an output by the Boolean difference of its
function with respect to the related pin, and not by the group's ``when``, so
with A0 = 1 and A1 = 0 held by case analysis it takes the mean of mux2_x1's
two S groups (A0&!A1 and !A0&A1), 69.9 fJ a cycle where the held state's
tables give 87.7 fJ. The ring then reads 10.40 % below its direct run in
OpenSTA (``signoff sim`` of ring_mux2_s on the working tree of the ring-edge
change, 370.31 against 413.29 uW). The case stands in
``tests/test_sta_power.py`` as a listed miss (design review E6).

These rows are accuracy gates as well. OpenSTA's power arithmetic is compared
once with a hand calculation in ``tests/test_sta_power.py``. For inv_x1 driving inv_x1 at 0.8
transitions per ns, the written pin capacitance and tables give internal
power f (E_rise + E_fall) at the slews and loads that OpenSTA reports, and
switching power C V^2 f on both nets. Both agree with ``report_power`` to
0.01 %, where a factor of 2 would show as 100 %.

Breakdown
---------

``elkin ring`` writes ``build/sky130/tt/ring/report.md`` (copied to
``doc/rings.md`` by ``make sample``). For each output edge it gives:

* t_pHL or t_pLH and the output slew, from the solve.
* The charge moved onto the node, split into the next gate, the copies, the
  stage's own drain terminals and the Miller charge, from the charge tables
  along the solved waveforms. The Miller charge is the part of the own
  terminals' charge that the loop pin moves, as the mean of its two orders
  (gate first, then output, and the reverse).
* The same next-gate and own-drain charges from the fit's C_g and C_d per um.
* The drive, I_eff of the conducting network and R_eff = 0.75 VDD / I_on,
  from the I-V tables through the stack model.
* The closed forms R_eff C_L and C_L VDD / (2 I_eff), each with its factor
  against the solved delay. C_L is the node's charge swing over VDD.
* The supply, short-circuit and leakage figures of each edge.

Attribution
-----------

When the direct ring and the prediction differ, ``elkin ring`` names the
parameter that explains the difference best. Each candidate is solved again
with its parameter moved by 10 %, and the misses and the sensitivities are
taken relative to the direct figures: the mean t_pHL, the mean t_pLH and the
supply charge per cycle of one stage. The change along each candidate's
sensitivity is a least-squares fit, and the residual is the rms of what it
leaves.

R_eff(N) and R_eff(P) are also fitted together, as two slopes by least
squares, which is the same as fitting common R_eff and the P/N ratio. The
pair is named in place of the best single candidate when its residual is
below a third of that candidate's and that candidate leaves more than 0.2 %
rms. A second free parameter never leaves more, so a small gain is not taken
as a second cause. The floor lies above what a single cause planted 10 % off
in the inv_x1 ring leaves on the solve, which is 0.18 % at most (mu 10 % low)
and 0.03 % or less for R_eff(N), R_eff(P) and common R_eff. Otherwise the
best single candidate is named. The named result is solved again at its
change, or at both changes of the pair, to give the residual as solved. That
solve is skipped when a change is -50 % or less. The report's attribution
table lists every candidate and the pair, and a sentence below it says which
was named and why.

.. list-table::
   :header-rows: 1

   * - Candidate
     - What is moved
   * - R_eff(N), R_eff(P)
     - the channel current of that device type, divided by 1 + x
   * - common R_eff
     - the channel current of both types, divided by 1 + x
   * - R_eff(N) and R_eff(P)
     - the channel current of each type, divided by its own 1 + x
   * - node capacitance
     - every intrinsic charge (gate and its mirror) and every junction, times
       1 + x
   * - C_g, C_d
     - the intrinsic charges alone, or the junctions alone, times 1 + x
   * - mu
     - mu times 1 + x, so the PMOS widths follow the stack rule

A common R_eff error and a node capacitance error move both delays by the
same factor, so the supply charge per cycle is part of the residual, because
capacitance changes it and R_eff hardly does (design review P1). On one ring
a gate and a drain capacitance error look alike, so node capacitance is one
candidate. When the ring row gives a second fanout, both rings are predicted
and run, and node capacitance is split into C_g and C_d, because only the
gate share grows with fanout (design review R20). The pair is fitted over
one ring and over both fanouts alike.

``tests/test_ring.py`` plants each cause in the inv_x1 ring on the test
session's tables and attributes the planted ring against the clean
prediction. Each of N current 10 % low, P current 10 % low, both 10 % low,
C_g 10 % high (named node capacitance on one ring) and mu 10 % off either way
is named correctly, and C_g and C_d 10 % high are told apart with the fanout-1
and fanout-4 rings. The measured side of these cases comes from the same
solve, so they test the attribution and not the solve. With the N current
10 % low and the P current 5 % low the pair is named (+11.19 % and +5.31 %,
0.020 % rms left) where common R_eff, the best single candidate, leaves
0.73 %. With the two currents the other way round the pair gives +5.38 % and
+11.09 % (0.002 % left), and over both fanouts the results agree within
0.1 point. A mix is therefore named as the pair and not by its larger side,
and the test cases that ask for the larger side alone are kept as listed
misses.

The same test file also runs one direct ring with a planted netlist change.
The patch ``tests/cases/rings/inv_x1_pmos_narrow.patch`` narrows the PMOS of
a copy of inv_x1 from 2.29 to 2.06 um, with its diffusion from the strip rule.
The 11-stage ring of the copy runs at 1.4396 GHz and 282.87 uW, against a
prediction of the unchanged ring of 1.4199 GHz and 296.38 uW. The attribution
names mu -8.33 % (0.40 % rms left of the miss, 0.27 % as solved). The
unpatched ring's own direct run, attributed the same way on the same tables,
is named mu +1.83 %, which accounts for most of the distance from -10 %.

Note that the floor rests on the solve alone, while a direct run also
carries the prediction's own error. On the unpatched inv_x1 ring the best
single candidate (mu) leaves 0.19 % rms on one ring and 0.25 % over both
fanouts, near the floor, and the pair leaves 0.71 % and 0.65 %, so the single
is named there.

Results
-------

These figures come from the main job's ``elkin ring`` of the ring-edge change
(tt, 1.8 V, 25 C, mu = 3.53); ``doc/rings.md`` names the run.

.. list-table::
   :header-rows: 1

   * - Ring
     - Frequency, predicted / direct (GHz)
     - Error
     - Power, predicted / direct (uW)
     - Error
   * - ring_inv (fanout 1)
     - 1.4198 / 1.4121
     - +0.55 %
     - 296.92 / 298.43
     - -0.51 %
   * - ring_inv (fanout 4)
     - 0.5119 / 0.5119
     - +0.01 %
     - 401.77 / 405.06
     - -0.81 %
   * - ring_nand3
     - 1.3811 / 1.3796
     - +0.11 %
     - 362.48 / 366.61
     - -1.13 %
   * - ring_nand3_c
     - 1.0591 / 1.0598
     - -0.07 %
     - 391.75 / 392.18
     - -0.11 %
   * - ring_nor2_b
     - 0.9850 / 0.9953
     - -1.04 %
     - 672.80 / 677.76
     - -0.73 %
   * - ring_aoi21_a1
     - 0.9422 / 0.9529
     - -1.13 %
     - 374.46 / 380.19
     - -1.51 %
   * - ring_mux2_s
     - 0.5494 / 0.5497
     - -0.04 %
     - 411.55 / 413.29
     - -0.42 %

.. list-table::
   :header-rows: 1

   * - Ring
     - t_pHL, predicted / direct (ps)
     - t_pLH, predicted / direct (ps)
     - Supply charge per cycle and stage, predicted / direct (fC)
   * - ring_inv (fanout 1)
     - 30.50 / 30.70
     - 33.53 / 33.68
     - 10.56 / 10.67
   * - ring_inv (fanout 4)
     - 77.44 / 77.58
     - 100.15 / 100.02
     - 39.64 / 39.97
   * - ring_nand3
     - 42.72 / 42.75
     - 60.72 / 60.80
     - 20.83 / 21.09
   * - ring_nand3_c
     - 50.51 / 50.37
     - 84.38 / 84.42
     - 29.36 / 29.37
   * - ring_nor2_b
     - 74.95 / 74.51
     - 70.09 / 69.02
     - 54.21 / 54.04
   * - ring_aoi21_a1
     - 72.34 / 71.64
     - 79.28 / 78.28
     - 31.54 / 31.66
   * - ring_mux2_s
     - 127.02 / 126.95
     - 132.98 / 132.95
     - 59.45 / 59.67

Every edge lands within 1.6 % of the direct mean, the worst being the t_pLH
of ring_nor2_b (+1.55 %, 0.31 of max(5 %, 2 ps)). The solve's supply charge
comes out within 1.3 % of the direct run. The attribution names C_d +3.0 % on
ring_inv over both fanouts (0.22 % rms left of 0.64 %), mu +1.7 % on
ring_nand3, R_eff(N) -0.3 % on ring_nand3_c, R_eff(P) -2.1 % on ring_nor2_b,
common R_eff -1.1 % on ring_aoi21_a1 and mu +0.4 % on ring_mux2_s. Each
leaves 0.34 % rms or less, so none names a cause worth acting on.

In the ``signoff sim`` runs of the ring benches on the working tree of the
ring-edge change, the prediction took 5.2 s (ring_nand3_c), 4.1 s
(ring_nor2_b), 5.9 s (ring_aoi21_a1) and 9.6 s (ring_mux2_s) on one core, and
the direct ngspice run, made at the same time on another core, 13.2, 12.8,
12.5 and 30.3 s. About 8 s of each direct run is the loading of the model
library. The direct runs took 120,182, 120,041, 120,040 and 180,048 Newton
iterations over 40,008 accepted time points (60,008 for ring_mux2_s). In the
main job, ``elkin ring`` with its six rings, both fanouts of ring_inv and
the attribution took 215 s wall at ``--jobs 4``.

The planted fault ``tests/faults/nand3_pmos_long.patch`` doubles the length of
the PMOS on input A of nand3_x1 in its netlist. The prediction reads the
sizing rule and does not change, while the direct ring slows from 724.8 ps to
1340.0 ps (``tests/test_oscillator.py``), so the predicted frequency comes out
about 85 % high and ``ring_nand3_freq`` fails. The direct run needs one
doubling (20 to 40 ns) to see 25 periods of the slowed ring, so the fault
gives a measured miss rather than an error.

Rings on every input
~~~~~~~~~~~~~~~~~~~~

``elkin ring --every-input`` predicts and runs a ring on every inverting
input of every cell, at fanout 1. A cell of one input takes 11 stages and the
others 7, and the side inputs take the first state under which the loop
inverts. mux2_x1 takes S alone, with A0 = 1 and A1 = 0, because its data
inputs pass through without inverting. It writes
``build/sky130/tt/ring/every_input/``, and ``make sample`` puts its report
after the configured rings in ``doc/rings.md``. Of these rings the ones named
in the table of configured rings run in the main job and under ``signoff``;
the others run only through this command.

The table gives each ring's per-edge errors (predicted against the direct
mean over the stages) and the attribution before the nodes were carried, in
the run of commit 75da589 that the committed ``doc/rings.md`` held, and
after, in the ``elkin ring --every-input`` run of the ring-edge change
(``doc/rings.md`` names it).

.. list-table::
   :header-rows: 1

   * - Ring
     - Side inputs
     - t_pHL / t_pLH error before (%)
     - after (%)
     - Worse edge over max(5 %, 2 ps)
     - Attribution before
     - after
   * - 11 x inv_x1, A
     - none
     - -0.64 / -0.47
     - -0.64 / -0.46
     - 0.098
     - mu +1.83 %
     - mu +1.61 %
   * - 11 x inv_x4, A
     - none
     - -0.59 / -0.49
     - -0.62 / -0.47
     - 0.086
     - mu +1.73 %
     - mu +1.55 %
   * - 7 x nand3_x1, A
     - B = C = 1
     - +0.54 / -0.91
     - -0.07 / -0.14
     - 0.028
     - R_eff(P) +0.83 %
     - mu +1.75 %
   * - 7 x nand3_x1, B
     - A = C = 1
     - +4.12 / -3.61
     - +0.66 / -0.15
     - 0.131
     - R_eff(N) -3.38 %
     - R_eff(N) -0.73 %
   * - 7 x nand3_x1, C
     - A = B = 1
     - +6.12 / -4.82
     - +0.28 / -0.05
     - 0.057
     - R_eff(N) -5.59 %
     - R_eff(N) -0.33 %
   * - 7 x nor2_x2, A
     - B = 0
     - -0.80 / +1.42
     - +0.12 / +0.42
     - 0.084
     - mu +1.40 %
     - node capacitance -0.34 %
   * - 7 x nor2_x2, B
     - A = 0
     - -5.24 / +3.30
     - +0.59 / +1.55
     - 0.309
     - R_eff(N) +10.00 % and R_eff(P) -7.98 %
     - R_eff(P) -2.11 %
   * - 7 x aoi21_x1, A1
     - A2 = 1, B1 = 0
     - -4.78 / +3.04
     - +0.98 / +1.28
     - 0.257
     - R_eff(N) +8.86 % and R_eff(P) -6.72 %
     - common R_eff -1.12 %
   * - 7 x aoi21_x1, A2
     - A1 = 1, B1 = 0
     - -3.01 / +1.37
     - +1.10 / +1.37
     - 0.275
     - R_eff(N) +4.75 % and R_eff(P) -3.05 %
     - common R_eff -1.22 %
   * - 7 x aoi21_x1, B1
     - A1 = A2 = 0
     - -0.92 / +0.32
     - -0.42 / +0.04
     - 0.084
     - mu +1.67 %
     - R_eff(N) +0.44 %
   * - 7 x mux2_x1, S
     - A0 = 1, A1 = 0
     - not run
     - +0.05 / +0.02
     - 0.011
     - not run
     - mu +0.42 %

Before, the edges of the rings with a stack node in the switching path
missed by 3 to 6 % in opposite senses that cancel in the period. Every edge
now lands within 1.6 %, and the worst stands at 0.31 of the bound (nor2_x2
on B, t_pLH). The periods moved little, from within 1.2 % to within 1.3 %,
and the power from within 2.8 % to within 1.6 %. Three changes did it, each
measured on its own in the design review's eighth round: the nodes carried
from edge to edge (E3), each shared strip's junction from its own geometry
(E2), and the intrinsic charges moved to each device's V_SB (E5). The nodes
alone moved the falling edge of the nand3_x1 ring on C from 6.1 % slow to
2.6 % fast and left the others fast by 2 to 5 %, because the stack nodes
then held too little junction charge.

The attribution changed with the misses. On nor2_x2 B and aoi21_x1 A1 and A2
it named R_eff(N) and R_eff(P) moved by 5 to 10 % in opposite senses, which
is how an edge-by-edge miss that cancels in the period shows when the stack
node is not a candidate. It now names a single candidate of 1.1 to 2.1 %
(R_eff(P) on nor2_x2 B, common R_eff on aoi21_x1 A1 and A2). On nand3_x1 B
and C, R_eff(N) fell from -3.4 and -5.6 % to -0.7 and -0.3 %, and the
residual it leaves from 3.0 and 4.1 % rms to 0.36 and 0.08 %. On the rings
without a stack node in the switching path (inv_x1, inv_x4, nand3_x1 A,
nor2_x2 A, aoi21_x1 B1) the candidates changed by less than a point, and
every residual is below 0.36 % rms.

The stack nodes where the input has left its rail by 1 % of VDD, predicted
against direct, from the main job's ring report:

.. list-table::
   :header-rows: 1

   * - Ring
     - Net
     - Input rising, predicted / direct (V)
     - Input falling, predicted / direct (V)
   * - nand3_x1 on C
     - n1
     - 1.076 / 1.074
     - -0.005 / -0.004
   * - nand3_x1 on C
     - n2
     - 1.051 / 1.044
     - -0.007 / -0.007
   * - nand3_x1 on B
     - n1
     - 1.127 / 1.113
     - -0.014 / -0.013
   * - nor2_x2 on B
     - p1
     - 1.817 / 1.814
     - 0.873 / 0.880

Known limits
~~~~~~~~~~~~

Rings have been run at tt only. A ring too short for its edges to settle is
refused rather than solved. The nand3_x1 stack nodes dip below V_SB = 0 in
the rings on B and C (design review D3), where the body shift follows the
tangent of the law, and n2 rises past the top swept V_SB of 1.6 V for 39 ps
in the ring on C, where the law is taken on (``doc/prediction.rst``).
