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
follows a given waveform, its side pins sit at VPWR, and its free nets are the
output and the internal nodes of its stacks. Each free net obeys one charge
balance: the time derivative of the whole charge on every device terminal
that touches it equals minus the DC current into those terminals. The charge
comes from the whole terminal charges of the device tables (channel, overlap
and drain junction), and the current from the I-V tables at V_GS less the
fitted body shift, as in the stack model. The output net also carries the
gate charge of the next stage, whose own nets are given as waveforms.

Each transistor is read at its blended size. Three corrections apply to the
tables, which were swept with a contacted strip on both sides at V_SB = 0:

* The drain junction charge is scaled to the device's own strip (its ``ad``
  over W times the contacted strip width) and taken at V_DB rather than V_DS.
* A source junction is added from the same junction curve at V_SB.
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
10 mV, and the step runs from 2 fs to 2 ps. The solve starts from a settled
DC state and ends once the input has finished and the output is within 0.1 %
of VDD of its rail. The DC state is found by backward Euler with the input
held, from a 10 ps step doubled at each step up to 1 ms, until no net moves
by 1 uV. The doubling is needed because a stack node charged through a device
below its threshold creeps far longer than an edge lasts (n1 and n2 of
nand3_x1 with C low still move by 15 mV at a settling step of 0.17 ms, on
their way to 1.57 and 1.53 V). Every loop is capped by a count (20,000 steps, 40 Newton
iterations, 400 settling steps), and a cap that is reached is an error.

The supply charge is the charge out of VPWR and VPB: the channel current of
every device on them plus the change of their terminal charges, so the
pull-up's source and bulk terminals are booked. The short-circuit charge is
the opposing network's channel current at the output, counted where it flows
from the supply towards ground.

A stage is compared and reported in a chain of three identical stages. Each
stage is solved with the one before as its input and the one after as its
load, and the chain is solved again until the first stage's delay and slew
move by less than 0.01 ps (at most 20 passes). Delay is taken from the 50 %
input crossing to the 50 % output crossing, and slew from 20 % to 80 % of the
output, the thresholds of the kit's tt Liberty. The FO1 slew is the input slew
that the chain returns as its first stage's mean output slew, found by
iteration to 0.1 ps.

The device grid runs 0.5 V past both rails, because a 10 ps input into inv_x1
driving inv_x1 lifts the output to 2.05 V, and the first stack node of
nand3_x1 rises to 0.44 V above a gate at 0 V.

Stage bench
~~~~~~~~~~~

The ``stage_inv`` and ``stage_nand3`` benches under ``signoff`` solve inv_x1
and nand3_x1 (input A, B and C at VPWR) at input slews of 10 ps, the FO1 slew
and 300 ps, both edges, and run the same chain of three in ngspice with the
netlists that ``signoff`` hands over. Each delay and slew error is divided by
max(5 %, 2 ps) of the direct value, and the worst is ``worst_error_ratio``
with a bound of 1.0 (spec rows ``stage_error_inv`` and
``stage_error_nand3``). The supply charge per cycle of the first stage is
compared as ``supply_error_pct`` with no bound.

The planted fault ``tests/faults/stage_no_load.patch`` leaves the next
stage's gate charge off the output, and ``signoff`` must see
``stage_error_inv`` fail with it.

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

The mux2_x1 topology is not built yet, so it has no g and p.

Results
-------

These figures come from ``elkin effort`` and ``elkin stage`` at the commit
named in ``doc/effort.md`` and ``doc/stage.md``, and from ``signoff sim
signoff/elkin.toml stage_inv`` and ``stage_nand3`` at the same commit.

The stage benches compare the solve with the direct chain as follows. The
ratio is the larger of the delay and slew errors over max(5 %, 2 ps).

=========  ==========  ======  ==============  ==============  =====
Cell       Input slew  Output  Delay (ps)      Slew (ps)       Ratio
                              direct / solve  direct / solve
=========  ==========  ======  ==============  ==============  =====
inv_x1     10.0 ps     fall     23.45 /  23.18   19.55 /  19.59  0.132
inv_x1     10.0 ps     rise     24.95 /  24.73   22.41 /  22.63  0.110
inv_x1     21.1 ps     fall     26.97 /  26.68   19.54 /  19.59  0.147
inv_x1     21.1 ps     rise     29.89 /  29.66   22.36 /  22.57  0.119
inv_x1     300.0 ps    fall     70.17 /  70.18   69.00 /  69.19  0.053
inv_x1     300.0 ps    rise    118.90 / 118.89   68.27 /  68.40  0.039
nand3_x1   10.0 ps     fall     29.17 /  29.63   31.67 /  31.52  0.228
nand3_x1   10.0 ps     rise     43.55 /  43.35   42.82 /  42.51  0.148
nand3_x1   37.2 ps     fall     37.27 /  37.68   32.09 /  32.01  0.202
nand3_x1   37.2 ps     rise     54.52 /  54.17   42.79 /  42.47  0.149
nand3_x1   300.0 ps    fall     71.71 /  72.45   75.68 /  75.96  0.207
nand3_x1   300.0 ps    rise    155.22 / 155.02   88.33 /  87.79  0.123
=========  ==========  ======  ==============  ==============  =====

The worst ratio is 0.147 for inv_x1 (``worst_error_ratio`` of ``stage_inv``)
and 0.228 for nand3_x1 (``stage_nand3``). The supply charge per cycle of the
first stage is within 0.98 % of the direct run for inv_x1 and within 0.45 %
for nand3_x1, always slightly low. A stage solve takes 0.41 s for inv_x1 and
1.08 s for nand3_x1 in the ``elkin stage`` run of ``doc/stage.md`` (one core,
the worst of the fast and slow edges), so a chain of three solved in four
passes takes about 5 and 13 s.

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
=========  =====  ======  =========================  =========================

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
(design review D2). The body fit now covers V_SB to 1.6 V, so the stack model
and the stage solve take it, and the rings on every input of nand3_x1,
nor2_x2 and aoi21_x1 are solved (``doc/rings.rst``). The stage benches still
drive nand3_x1 on input A only, and inputs B and C have been checked only
through their rings.
