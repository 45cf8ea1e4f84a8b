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

Each edge is solved in its own time frame, which starts with the input
settled and the driving edge leaving its rail by 0.1 % of VDD 5 ps in.
The solve therefore takes every edge from a settled state. A ring so short
that a stage's input leaves its rail (by 1 % of VDD) before its output has
settled within 1 % of VDD is refused with an error that gives the overlap.

The figures follow from the two edges:

* Period T = N (t_pHL + t_pLH), frequency 1 / T.
* Supply charge per cycle of one stage: the supply charge of both edge solves
  (channel current of every device on VPWR and VPB plus the change of their
  terminal charges, so the pull-up's source and bulk are booked) plus the
  leakage of each settled state over the rest of the period.
* Energy per cycle E = VDD times that charge, and average power N E / T.

A node spends ((N + 1) / 2) t_pHL + ((N - 1) / 2) t_pLH high, because an edge
that leaves it rising passes (N + 1) / 2 falling and (N - 1) / 2 rising stages
before it returns falling. That fixes where each edge's frame sits in the
period, and so the settled time over which leakage is booked.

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

ring_nand3_c drives the input at the bottom of the stack, where n1 and n2 rise
to about 1.5 V while C is low (design review D2). Its direct run starts at
40 ns, because at 20 ns it sees 22 periods of the 25 it needs.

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
   * - ``sta_power_inv``, ``sta_power_nand3``, ``sta_power_nand3_c``
     - OpenSTA's ring power at the direct frequency, against direct
     - 10 %
   * - ``sta_power_slew_inv``, ``sta_power_slew_nand3``,
       ``sta_power_slew_nand3_c``
     - worst loop pin slew in OpenSTA, against direct
     - 25 %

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

These figures come from ``elkin ring`` at commit 6731789 on the main build
(tt, 1.8 V, 25 C, mu = 3.53).

.. list-table::
   :header-rows: 1

   * - Ring
     - Frequency, predicted / direct (GHz)
     - Error
     - Power, predicted / direct (uW)
     - Error
   * - ring_inv (fanout 1)
     - 1.4199 / 1.4121
     - +0.55 %
     - 296.38 / 298.43
     - -0.69 %
   * - ring_inv (fanout 4)
     - 0.5120 / 0.5119
     - +0.02 %
     - 401.77 / 405.06
     - -0.81 %
   * - ring_nand3
     - 1.3845 / 1.3796
     - +0.35 %
     - 366.06 / 366.61
     - -0.15 %

.. list-table::
   :header-rows: 1

   * - Ring
     - t_pHL, predicted / direct (ps)
     - t_pLH, predicted / direct (ps)
     - Supply charge per cycle and stage, predicted / direct (fC)
   * - ring_inv (fanout 1)
     - 30.50 / 30.70
     - 33.52 / 33.68
     - 10.54 / 10.67
   * - ring_inv (fanout 4)
     - 77.44 / 77.58
     - 100.13 / 100.02
     - 39.63 / 39.97
   * - ring_nand3
     - 42.95 / 42.75
     - 60.23 / 60.80
     - 20.98 / 21.09

The solve's supply charge comes out 0.5 to 1.2 % low, as it did in the stage
benches. On ring_inv the attribution over both fanouts names mu +1.5 %
(0.25 % rms left of 0.69 %), and on ring_nand3 it names R_eff(P) +0.9 %
(0.56 % rms left of 0.67 %). Both misses are inside the solve's own error, so
neither names a cause worth acting on.

In the ``signoff sim`` runs of the two benches at commit 6731789 the
prediction took 4.4 s (ring_inv) and 10.6 s (ring_nand3) on one core, and the
direct ngspice run, made at the same time on another core, 9.6 s and 15.0 s.
About 8 s of each direct run is the loading of the model library.
``elkin ring`` as a whole, with both fanouts of ring_inv, the attribution and
the direct runs read from the cache, took 274 s of one core.

The planted fault ``tests/faults/nand3_pmos_long.patch`` doubles the length of
the PMOS on input A of nand3_x1 in its netlist. The prediction reads the
sizing rule and does not change, while the direct ring slows from 724.8 ps to
1340.0 ps (``tests/test_oscillator.py``), so the predicted frequency comes out
about 85 % high and ``ring_nand3_freq`` fails. The direct run needs one
doubling (20 to 40 ns) to see 25 periods of the slowed ring, so the fault
gives a measured miss rather than an error.

Rings on every input
~~~~~~~~~~~~~~~~~~~~

``elkin ring --every-input`` predicts and runs a ring of every cell whose
inputs all invert, with each input in the loop, at fanout 1. A cell of one
input takes 11 stages and the others 7, and the side inputs take the first
state under which the loop inverts. It writes
``build/sky130/tt/ring/every_input/``, and ``make sample`` puts its report
after the configured rings in ``doc/rings.md``. Of these rings only the
nand3_x1 ring on C is in the main job and under ``signoff``, to keep CI
within its budget. The others were run once, at commit ef1e43e with
``--jobs 2``, and their figures are below. mux2_x1 takes no ring, because its
data inputs A0 and A1 pass through without inverting. Its select input S
inverts with A0 = 1 and A1 = 0, and that ring has not been run.

.. list-table::
   :header-rows: 1

   * - Ring
     - Side inputs
     - Frequency, predicted / direct (GHz)
     - Error
     - Power, predicted / direct (uW)
     - Error
     - Attribution
   * - 11 x inv_x1, A
     - none
     - 1.4199 / 1.4121
     - +0.55 %
     - 296.4 / 298.4
     - -0.69 %
     - mu +1.83 %
   * - 11 x inv_x4, A
     - none
     - 1.5388 / 1.531
     - +0.54 %
     - 1272 / 1281
     - -0.68 %
     - mu +1.73 %
   * - 7 x nand3_x1, A
     - B = C = 1
     - 1.3839 / 1.380
     - +0.31 %
     - 365.9 / 366.6
     - -0.20 %
     - R_eff(P) +0.83 %
   * - 7 x nand3_x1, B
     - A = C = 1
     - 1.1714 / 1.165
     - +0.57 %
     - 368.3 / 373.2
     - -1.29 %
     - R_eff(N) -3.38 % (2.96 % rms left)
   * - 7 x nand3_x1, C
     - A = B = 1
     - 1.0676 / 1.060
     - +0.74 %
     - 381.4 / 392.2
     - -2.74 %
     - R_eff(N) -5.59 % (4.11 % rms left)
   * - 7 x nor2_x2, A
     - B = 0
     - 1.3428 / 1.347
     - -0.31 %
     - 638.6 / 647.8
     - -1.42 %
     - mu +1.41 %
   * - 7 x nor2_x2, B
     - A = 0
     - 1.0067 / 0.9953
     - +1.15 %
     - 692.8 / 677.8
     - +2.21 %
     - R_eff(N) +10.00 % and R_eff(P) -7.98 %
   * - 7 x aoi21_x1, A1
     - A2 = 1, B1 = 0
     - 0.9596 / 0.9529
     - +0.70 %
     - 382.9 / 380.2
     - +0.70 %
     - R_eff(N) +8.86 % and R_eff(P) -6.73 %
   * - 7 x aoi21_x1, A2
     - A1 = 1, B1 = 0
     - 0.9111 / 0.9056
     - +0.61 %
     - 390.7 / 391.2
     - -0.13 %
     - R_eff(N) +4.75 % and R_eff(P) -3.05 %
   * - 7 x aoi21_x1, B1
     - A1 = A2 = 0
     - 1.3991 / 1.395
     - +0.32 %
     - 347.6 / 350.7
     - -0.88 %
     - mu +1.67 %

Every ring lands within 1.2 % in frequency and 2.8 % in power. On five
rings the two edges miss more than the period does, in opposite senses. On
the nand3_x1 rings on B and C the predicted falling edge is 4.1 and 6.1 %
slow and the rising edge 3.6 and 4.8 % fast. On the rings of nor2_x2 on B and
aoi21_x1 on A1 and A2 the falling edge is fast and the rising edge slow, and
the attribution names R_eff(N) and R_eff(P) moved in opposite senses. Down the
nand3_x1 stack the direct period grows (724.8, 858.5 and 943.6 ps on A, B and
C) and so does the power miss (-0.20, -1.29 and -2.74 %). The solve takes
every edge from a settled state. In the ring on C the rising output edge ends
with n1 and n2 at 1.07 and 1.03 V, while the falling edge starts from the
settled 1.56 and 1.53 V. The levels of n1 and n2 between edges in the direct
ring have not been read, so how much of the miss this accounts for is not
known.

Known limits
~~~~~~~~~~~~

Rings have been run at tt only. A ring too short for its edges to settle is
refused rather than solved. The nand3_x1 stack nodes dip below V_SB = 0 in
the rings on B and C (design review D3), where the body shift follows the
tangent of the law, and n2 rises past the top swept V_SB of 1.6 V for 39 ps
in the ring on C, where the law is taken on (``doc/prediction.rst``).
