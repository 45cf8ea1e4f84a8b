Logical effort and the stage solve
==================================

ELKIN predicts a stage from its devices in two ways. The stage solve gives
delay, output slew and supply charge from a transient of the stage on the
device tables, and it is what the ring prediction rests on. Logical effort g
and parasitic delay p give the designer's view of the same cells, and the
closed forms (R_eff C_L, C_L VDD / (2 I_eff) and d = g h + p) are reported
beside the solve with the factor that separates each from it. Nothing in
either is fitted to a transient of a cell.

Stage solve
-----------

A stage is one cell instance read from its committed netlist. Its input pin
follows a given waveform, its side pins sit at their levels, and its free nets
are the output, the internal nodes of its stacks and any net inside the cell
that drives a gate. mux2_x1 is therefore one stage whose free nets are Y,
``sb``, ``m``, ``a0b`` and ``a1b``, and the gate charge of each device goes on
the net that drives it. A single stage is needed there because S drives the
transmission gates directly as well as through its inverter, so the cell is no
chain of simple stages. Each free net obeys one charge
balance: the time derivative of the whole charge on every device terminal
that touches it equals minus the DC current into those terminals. The charge
comes from the whole terminal charges of the device tables (channel, overlap
and drain junction), and the current from the I-V tables at V_GS less the
fitted body shift, as in the stack model. The output net also carries the
gate charge of the next stage, whose own nets are given as waveforms.

Each transistor is read at its blended size. These corrections apply to the
tables, which were swept with a contacted strip on both sides at V_SB = 0:

* The tables' drain junction is taken out, and each side's own junction is put
  in at V_DB and V_SB. It is built from the junction strip sweep (see Device
  tables, fits and stacks, Junction strips) as area x ``ad`` plus side x
  (``pd`` - W) plus gate edge x W, for the diffusion that the netlist draws. A
  shared strip inside a stack keeps the whole gate edge while its area shrinks
  to a third, so scaling the contacted junction by area gave node p1 of
  nor2_x2 0.645 of the junction charge that a sweep of its own geometry gives.
  The parts give 1.000 of it (``tests/test_tails.py``).
* Where the drain of a device sits more than 0.5 V below its source (the
  tables' lowest V_DS), as in a transmission gate, the device is read with
  drain and source exchanged, blended with the tables' own reverse region over
  the 0.2 V above that, so the Newton steps see no jump.
* The intrinsic charges are moved from V_SB = 0 to the device's own V_SB by
  the body sweep of the devices stage (see Device tables, fits and stacks,
  Junction strips and body charges), as the sweep's charge at (V_GS, V_SB)
  less its charge at (V_GS, 0), scaled by gate area. The sweep runs V_GS down
  to -2.3 V, so a device driven below the tables' lowest V_GS (a
  transmission gate's PMOS with its gate at VDD and both ends low) takes its
  charges from it, with its overlap charges carried on straight. Its current
  is taken at the lowest row, far below threshold. Without the body sweep that
  PMOS took 6.683 fC of gate charge for a 0 to 1.8 V gate swing where ngspice
  gives 4.012 fC, and mux2_x1 S missed its stage bench by 3.04 times the
  bound. It now takes 4.022 fC (``tests/test_carry.py``).
* Below V_SB = 0 the body shift follows the tangent of the fitted law at
  0 V, because the fit saw no forward bias and its phi is as low as 0.18 V at
  L = 0.15 um.
* Above the top swept V_SB (1.6 V) the law goes on with its last residual
  held, up to the tables' 2.3 V. Only a node over an off device gets there,
  lifted by its gate's rising edge (n2 of nand3_x1 reaches 1.78 V and stays
  above 1.6 V for 39 ps when C rises in the ring on C), while the device
  above it is far below threshold.

The nets are integrated with variable-step BDF2 and solved at each step by
Newton's method on a numerical Jacobian, which is refreshed every fourth
iteration and whenever an iteration fails to halve the residual. The charge
tables bend at V_DS = 0, and a Jacobian taken on one side of that bend can
otherwise carry the iteration past the root on the other side without end
(the fanout-4 inv_x1 ring with C_g 10 % high did so on its first step). Each
column of the Jacobian evaluates again only the devices on the moved net, and
the next stage's gate when the output moves, so it is the column that a full
evaluation gives at a fraction of the cost. A
step may move no net by more than
10 mV, and the step runs from 2 fs to 2 ps. A solve handed a start state
takes it as it is at time zero. Otherwise it starts from the DC state, and it
ends once the input has finished and the output is within 0.01 % of VDD of
its rail. The tighter end is needed for mux2_x1, whose output comes within
0.1 % long before its internal nets have settled, and whose ring moved by
1.2 % with the end of its edges' traces at 0.1 %. The DC state is found by
backward Euler with the input held, from a 10 ps step doubled at each step up
to 1 ms, until no net moves by 1 uV.

An edge that follows another starts from the nets that the edge before left,
held over the time between by backward Euler on the same tables, from a 1 ps
step that doubles while no net moves by 5 mV, and ends exactly at the next
edge. It never starts from the DC state, because a stack node charged through
a device below its threshold creeps far longer than an edge lasts. With C of
nand3_x1 falling, n1 and n2 are left at about 1.07 and 1.03 V by the rising
output, and only creep towards the DC state's 1.57 and 1.53 V, which they
would reach after milliseconds. Every loop is capped by a count (20,000 steps,
40 Newton iterations, 400 settling steps, 20,000 hold steps), and a cap that
is reached is an error.

The nets of a carried start are compared with a direct run where the input
has left its rail by 1 % of VDD, not at its 50 % crossing, because gate
coupling moves them by about 180 mV during the input ramp and by about 30 mV a
picosecond near its middle. ``tests/test_carry.py`` solves C of nand3_x1
falling and then rising 1.55 ns later, at 30 ps into 5 fF, and compares n1 and
n2 with a direct transient at that instant. The carried nets came out at
1.1369 and 1.1089 V against 1.1367 and 1.1067 V direct, and a DC start at
1.5654 and 1.5341 V.

The supply charge is the charge out of VPWR and VPB: the channel current of
every device on them plus the change of their terminal charges, so the
pull-up's source and bulk terminals are booked. The short-circuit charge is
the opposing network's channel current at the output, counted where it flows
from the supply towards ground.

A stage is compared and reported in a chain of three identical stages. Each
stage is solved with the one before as its input and the one after as its
load, and the chain is solved again until the first stage's delay and slew
move by less than 0.01 ps (at most 20 passes). The chain's input rises, falls,
rises and falls, one edge every ramp plus 1.5 ns, and the last two edges are
measured, so each measured edge follows a full toggle of the same input, as
in the arc decks. The chain starts from its DC state before the first edge,
and each stage carries its nets from edge to edge as above. Delay is taken from the 50 %
input crossing to the 50 % output crossing, and slew from 20 % to 80 % of the
output, the thresholds of the kit's tt Liberty. The FO1 slew is the input slew
that the chain returns as its first stage's mean output slew, found by
iteration to 0.1 ps.

The device grid runs 0.5 V past both rails, because a 10 ps input into inv_x1
driving inv_x1 lifts the output to 2.05 V, and the first stack node of
nand3_x1 rises to 0.44 V above a gate at 0 V.

Stage bench
~~~~~~~~~~~

Each team cell has a ``stage_CELL`` bench under ``signoff`` (for example
``stage_nand3_x1``). It solves every input of the cell at 10 ps, at that
input's own FO1 slew and at 300 ps, and runs the same chain of three in
ngspice with the netlists that ``signoff`` hands over. An inverting input is
driven with its side pins at the side state of its ring, the first state under
which the output inverts it. The data inputs of mux2_x1 never invert, so each
is driven through its open transmission gate and its chain is three
non-inverting stages.

=========  ==========  ==========================  ==============
Cell       Input       Side pins                   Output
=========  ==========  ==========================  ==============
inv_x1     A           none                        inverts
inv_x4     A           none                        inverts
nand3_x1   A, B, C     the other two high          inverts
nor2_x2    A, B        the other low               inverts
aoi21_x1   A1, A2      the other A high, B1 low    inverts
aoi21_x1   B1          A1 and A2 low               inverts
mux2_x1    S           A0 high, A1 low             inverts
mux2_x1    A0          S and A1 low                follows
mux2_x1    A1          S high, A0 low              follows
=========  ==========  ==========================  ==============

The direct run toggles its input exactly as the solve does. The first ramp
starts at 50 ps, the input rises, falls, rises and falls, one edge every full
ramp plus 1.5 ns, and the third and fourth edges are measured. All inputs and
slews of a cell run in one ngspice session that holds a chain for each input,
with one transient for each input and slew, reset between them. The first
stage of each chain has its own supply source. The output must be within 1 %
of VDD of its rail at the end of each measured edge, or the bench fails. The
internal nets of the first stage are read where its input has left its rail
by 1 % of VDD, and that instant must agree with the solve's to 0.01 ps.

========================  ==================================================  ======================
Figure                    Meaning                                             Spec row
========================  ==================================================  ======================
``worst_error_ratio``     Worst delay or slew error over max(5 %, 2 ps) of    ``stage_error_CELL``,
                          the direct value, over every input, slew and edge   at most 1.0
``supply_error_pct``      Worst error of the first stage's supply charge      ``stage_supply_CELL``,
                          per cycle                                           no bound
``node_error_mv``         Worst error of an internal net of the first stage   none
                          where its input leaves its rail (not printed for
                          inv_x1 and inv_x4, which have no internal net)
``solve_seconds``         Seconds of the slowest stage solve                  none
``ngspice_*``             Sessions, Newton iterations and time points of the  none
                          direct run
========================  ==================================================  ======================

The planted fault ``stage_no_load`` leaves the next stage's gate charge off
the output, and ``signoff`` must see ``stage_error_inv_x1`` fail with it.

The direct runs use ngspice's trtol at 0.1 with no step cap. This setting
comes from the step study, which you run with ``python -m
elkin.checks.stage_bench --study`` followed by the cells. It runs each cell's
deck once with every step at 0.25 ps or less (trtol 7, 0.25 ps cap) and once
under each candidate, and it accepts a candidate that moves no delay or slew of any
point by more than 0.1 of max(5 %, 2 ps) from the reference. Of the accepted
candidates, the one with the fewest Newton iterations is chosen. The study
writes its table and a JSON record under ``build/sky130/tt/stage_study``.

The study below was run on 2026-12-22 at commit 537dddb, with uncommitted
changes in the working tree, over the 39 points of all six cells. The counts
are those of the whole direct runs, and the supply and net shifts are the
largest of any point. The chosen setting's worst point is the output rise slew
of inv_x1 at 300 ps.

====================  ====================  =================  ===============  ================  ==============  =========
Setting               Worst share of bound  Newton iterations  Accepted points  Supply shift (%)  Net shift (mV)  Passes
====================  ====================  =================  ===============  ================  ==============  =========
trtol 7, cap 0.25 ps  reference             2,334,533          1,058,548        reference         reference       reference
trtol 7, cap 1 ps     0.019                 619,101            265,608          0.46              0.41            yes
trtol 7, cap 3 ps     0.149                 226,601            89,620           2.25              0.99            no
trtol 3, no cap       0.734                 50,440             10,995           13.38             4.41            no
trtol 1, no cap       0.505                 68,590             15,554           6.08              2.95            no
trtol 0.5, no cap     0.263                 82,715             19,396           2.99              2.00            no
trtol 0.2, no cap     0.180                 106,249            26,131           2.04              1.25            no
trtol 0.1, no cap     0.093                 128,324            32,690           1.26              0.90            yes
trtol 0.05, no cap    0.062                 156,384            41,125           0.90              0.64            yes
====================  ====================  =================  ===============  ================  ==============  =========

Note that the study judges delay and slew only. The chosen setting moves the
supply charge per cycle by up to 1.26 % from the reference, so
``supply_error_pct`` can hold that much of step error.

Logical effort
--------------

``elkin effort`` gives g and p for every input and output edge of each cell
topology at its designed sizes. The input capacitance of a pin is the sum of
its driven widths times C_g from the device fit, and the reference is inv_x1
at its designed sizes, with C_inv = W_u C_g(N) + mu W_u C_g(P). The drive of
an edge is I_eff of the weakest conducting path through the input, solved by
the stack model with the other devices of the path on:

  I_eff = (I(every gate at VDD, output at VDD / 2) + I(tested gate at VDD / 2, output at VDD)) / 2

Then g = (C_in / C_inv) (I_inv / I_cell) and p = (C_par / C_inv)
(I_inv / I_cell) at the same output edge. C_par holds the output net's drain
capacitance and each internal node of the path, weighted by its share of the
path's resistance below it. A terminal on a strip shared inside a stack keeps
its overlap capacitance and takes the rest of C_d by the area of its half
strip.

The same sweep also measures g and p. An inv_x1 driver feeds input A of the
cell, which drives h copies of itself on input A, h = 1 to 8. A straight line
through delay against h gives the slope and the intercept of each edge, tau is
the slope of inv_x1 at that edge, and g and p are slope and intercept over
tau.

The textbook test in ``tests/test_effort.py`` uses mu = 2, C_d equal to C_g
per um, no internal-node capacitance and ideal series resistance (k devices of
width k W in series equal one device of width W), and it must give exactly
the values of CMOS logic: NAND3 5/3 and 3, NOR2 5/3 and 2, AOI21 2 (A1, A2),
5/3 (B1) and 7/3. With velocity saturation a real 3-high stack is stronger
than that, which is why the test needs ideal series resistance (design review
R5).

mux2_x1 has no single conducting path from an input to its output, so it
has no closed form. Its g and p follow the same definition as any cell's,
with C_in the whole gate width on the pin (5.89 um on A0 and A1, 8.83 um on
S, where the inverter of S and two transmission-gate devices sit). They are
predicted from the stage solve of the whole cell in the fanout sweep's own
bench (an inv_x1 driver behind a 20 ps ramp, the cell, and h copies of the
same pin), as the slope and intercept of its delay against h over tau, where
tau is the slope of inv_x1 solved in the same bench. The fanout sweep
measures A0, A1 and S with their sides at the states of the stage bench.

Results
-------

These figures come from ``elkin effort`` and ``elkin stage`` at the commit
named in ``doc/effort.md`` and ``doc/stage.md``, and from the ``signoff`` run
of the ``.ci/run`` of commit 3f1cc89 for the stage benches (the same figures
as ``signoff sim signoff/elkin.toml stage_CELL`` gave on the working tree
before that commit).

The stage benches compare the solve with the direct chain over every input,
at 10 ps, the input's FO1 slew and 300 ps, both edges. The ratio is the
larger of the delay and slew errors over max(5 %, 2 ps), and the nets are
compared where the input has left its rail by 1 % of VDD.

=========  ===========  ==========================================  =================  ==================  ==============================
Cell       Worst ratio  Worst case                                  Worst net (mV)     Supply charge (%)   Direct run: Newton iterations
=========  ===========  ==========================================  =================  ==================  ==============================
inv_x1     0.140        A at FO1 (21.1 ps), output fall delay       none               -0.95               6,426
inv_x4     0.115        A at FO1 (19.6 ps), output fall delay       none               -0.87               9,342
nand3_x1   0.170        A at 300 ps, output fall delay              7.7                -0.43               24,369
nor2_x2    0.591        A at 10 ps, output rise slew                5.2                -0.85               20,264
aoi21_x1   0.393        A2 at 10 ps, output rise slew               7.2                -0.87               27,052
mux2_x1    0.199        A0 at 300 ps, output fall slew              4.6                -0.66               40,900
=========  ===========  ==========================================  =================  ==================  ==============================

Every cell is one ngspice session. The supply charge per cycle of the first
stage is slightly low on every cell, by up to 0.95 %, which lies inside the
1.26 % that the chosen step itself moves it.

The closed forms miss the solve by the factors in ``doc/stage.md``. At the
FO1 slew, R_eff C_L comes within 0.93 to 1.10 of the solve, d = g h + p
within 1.08 to 1.23, and C_L VDD / (2 I_eff) is 1.3 to 1.6 times too slow.
C_L there is the whole charge swing of the output node over VDD, which holds
the channel charge that the switching devices hand to the output and both
sides of every gate-drain overlap, so it is larger than the load that sets
the 50 % crossing. None of the closed forms follows the input slew, which is
why each falls to between 0.23 and 0.68 of the solve at 300 ps.

For logical effort, the fanout sweep of inv_x1 gives tau = 11.75 ps (rise)
and 8.23 ps (fall).

=========  =====  ======  =========================  =========================
Cell       Input  Output  g, predicted / measured    p, predicted / measured
=========  =====  ======  =========================  =========================
inv_x1     A      rise    1 / 1                      0.54 / 1.74
inv_x1     A      fall    1 / 1                      0.54 / 2.76
nand3_x1   A      rise    1.54 / 1.39                1.61 / 3.28
nand3_x1   A      fall    0.98 / 1.19                1.15 / 3.38
mux2_x1    A0     rise    1.97 / 1.99                7.22 / 7.27
mux2_x1    A0     fall    2.04 / 2.04                11.24 / 11.29
mux2_x1    A1     rise    1.98 / 1.99                7.02 / 7.08
mux2_x1    A1     fall    2.05 / 2.05                11.68 / 11.70
mux2_x1    S      rise    1.86 / 1.87                9.20 / 9.27
mux2_x1    S      fall    2.61 / 2.61                12.94 / 12.98
=========  =====  ======  =========================  =========================

mux2_x1's predicted figures come from the stage solve in the sweep's own
bench, so they carry the driver's edge in p as the measured ones do, and they
land within 0.5 % (g) and 0.8 % (p) of the sweep. Before the body charges
(design review E5) the predicted g of S rising came out 21 % high.

The measured p holds the part of the delay that the driver's input edge sets
(about 20 ps of slew at every h), while the predicted p counts drain
capacitance alone, so the measured p is two to five times larger. For the
nand3_x1 fall the I_eff of the stack weights the point with the tested gate at
VDD / 2, where the top device alone limits the current, as heavily as the
point at full drive, and that makes the stack 1.55 times as strong as the
inv_x1 NMOS where the sweep finds 1.30.

Known limits
~~~~~~~~~~~~

A stack state with a lower device off puts its internal nodes near 1.5 V
(design review D2). The body fit covers V_SB to 1.6 V, so the stack model and
the stage solve take it. The stage benches drive every input of every cell,
but each at one side state only, that of its ring.
