Device tables, fits and stacks
==============================

ELKIN describes its two device types by tables that it sweeps itself in
ngspice, and by a few fitted parameters that explain those tables. Drive
currents and charges always come from the tables. The fits serve sizing (mu),
explanation and attribution. The stack model solves series stacks on the
tables, with the fitted body effect on every device above its rail.

Sweeps
------

``elkin devices`` sweeps ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt`` with the kit's tt models. One deck is run per
model and length, with every width in one netlist and one DC sweep, so the
stage takes 30 ngspice sessions. The standard ``pfet_01v8`` is swept at
7/0.15 um only, for the I_dsat comparison.

=================  =====================================================
Axis               Values
=================  =====================================================
W (um)             0.42, 0.55, 0.65, 1, 2, 3, 4, 5, 7, 10
L (um)             0.15, 0.165, 0.18, 0.195, 0.21, 0.23, 0.25, 0.3, 0.36,
                   0.43, 0.5, 0.6, 0.72, 0.85, 1
V_GS, V_DS (V)     -0.5 to 2.3 in 50 mV steps, at V_SB = 0
V_SB (V)           0 to 1.6 (VDD - 0.2) in 0.1 V steps, for the threshold only
=================  =====================================================

Every width and length at which the kit's model bins change (0.55, 1, 3, 5 and
7 um, and 0.18, 0.25, 0.5 and 1 um) is a sweep point, because current bends at
each change. The voltage grid runs 0.5 V past both rails, so a node that
overshoots a rail in a transient stays inside the table. A 10 ps input into
inv_x1 driving inv_x1 lifts the output to 2.05 V, and the first stack node of
nand3_x1 rises to 0.44 V above a gate at 0 V. Widths under 0.42 um
have no model bin and are refused.

Each device gets the junction geometry of a contacted strip on both sides, as
in the cell netlists. A PMOS is written in a mirrored frame: its ``vgs`` and
``vds`` columns are V_SG and V_SD, ``id`` is the source-to-drain current, and
its charges are the negated physical charges, so a PMOS table reads like an
NMOS one. Note that ngspice already reports a PMOS instance's charges in this
frame, so they are stored without a sign change.

Table columns
~~~~~~~~~~~~~

Each size is written to ``build/sky130/tt/tables/MODEL_wW_lL.csv`` with these
columns, and ``index.json`` records every file with its SHA-256. A table whose
bytes differ from the recorded digest is refused.

===================================  ==================================================
Column                               Contents
===================================  ==================================================
``vgs``, ``vds``                     bias in the model's own frame (V)
``id``                               drain current (A)
``qg``, ``qd``, ``qs``, ``qb``       intrinsic charges of the BSIM4 instance (C)
``cgg`` ... ``cbb``                  the 16 entries of its capacitance matrix (F)
``cgso``, ``cgdo``, ``cgbo``         overlap capacitances (F)
``capbd``, ``capbs``                 junction capacitances (F)
``gds``                              output conductance (S)
``gate_charge`` ... ``bulk_charge``  whole terminal charges (C)
===================================  ==================================================

The instance's ``qg``, ``qd``, ``qs`` and ``qb`` leave out the overlap
charges. On a 1/0.15 um NMOS stepped from V_GS = 0 to 1.8 V, a transient
delivers 2.263 fC into the gate while ``qg`` moves by 1.376 fC, and the
0.887 fC between them is (cgso + cgdo) x 1.8 V. The whole terminal charges
therefore add the source overlap charge (cgso integrated along V_GS), the drain
overlap charge (cgdo integrated along V_GD), cgbo x V_GB and the drain
junction charge (capbd integrated along V_DS from 0 V). The source junction
sits at zero bias everywhere on the grid, so its charge does not move.
``tests/test_charges.py`` compares the change of all four whole charges with
the charge a transient delivers through each terminal, for a gate step and a
drain step of each model, and they agree within 0.01 % of the largest change
at a swept size. At sizes between swept ones (1.95/0.15, 2.29/0.15 and
1/0.2 um) the blended charges agree within 0.46 %.

The threshold sweep gives the constant-current threshold, where
I_D = 100 nA x W/L, read on log current between 10 mV gate steps, at a linear
drain (V_DS = 0.05 V) and a saturated one (V_DS = VDD), for every V_SB step.
It goes to ``thresholds.csv``. The gate runs from 0.2 to 1.8 V
(``[devices] threshold_gate_v``), which holds every threshold of the tt sweep
(0.53 V for nfet_01v8 up to 1.43 V for pfet_01v8_hvt at L = 1 um and
V_SB = 1.6 V, in the main job of commit ef1e43e). A threshold outside the span
stops the devices stage. The sweeps of commit ff7bd2d gave the same
``thresholds.csv``, byte for byte, as the 0 to 2.3 V span before it. Taking
every other point of the 5 mV sweeps of commit ff7bd2d moved no threshold by
more than 0.057 mV, so the sweeps now step 10 mV.

Junction strips and body charges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables hold the junction of a contacted strip only, and a stack's shared
strip is not that strip scaled by its area. The kit's model counts the drain
junction as area x ``ad`` plus side x (``pd`` - W) plus gate edge x W
(``permod = 1``), and a shared strip keeps its whole gate edge. One more
session of the devices stage (``decks/strips.sp``) therefore sweeps the drain
of each model at 2/0.15 um over the table's voltage axis, with gate, source
and bulk at 0 V, for three drains: the contacted strip, twice its area, and
its perimeter 2 um longer. The three ``capbd`` curves give the three parts
along the axis, which go into ``index.json`` under ``strips``, and the stage
solve builds each device side's own junction from them. The junction
parameters of both models are the same in every bin of the kit, so one size
serves every size.

=====================  =============================  ==========================  ===============================
Model                  Area (fF/um^2), 0 / 0.9 V     Side (fF/um), 0 / 0.9 V     Gate edge (fF/um), 0 / 0.9 V
=====================  =============================  ==========================  ===============================
nfet_01v8              1.345 / 0.946                  0.0367 / 0.0367             0.238 / 0.140
pfet_01v8_hvt          0.742 / 0.552                  0.0928 / 0.0750             0.248 / 0.175
=====================  =============================  ==========================  ===============================

The figures are from a strip session run on the working tree of this change
over commit 537dddb, the same deck as the main job's. The parts at 0 V agree
with the kit's own ``cjs``, ``cjsws`` and ``cjswgs`` of pfet_01v8_hvt to
0.3 %.
``tests/test_carry.py`` checks the split against hand values, and
``tests/test_tails.py`` checks the junction charge that the stage gives node
p1 of nor2_x2 against a DC sweep of p1's own devices (``decks/junction.sp``).

The grid holds V_SB = 0 and V_GS from -0.5 V only, while a stack node lifts
the source of the device above it and a transmission gate holds a device
with both ends at one rail and its gate at the other. The same session
therefore sweeps the intrinsic charges (``qg``, ``qd``, ``qs`` and ``qb``)
of each model at 2/0.15 um with drain and source together, over V_GS from
-2.3 to 2.3 V and V_SB from 0 to 2.3 V in 0.05 V steps, into ``index.json``
under ``body``. The stage solve scales them by gate area.

Interpolation
-------------

Inside one size, a column is interpolated linearly along V_DS and then across
V_GS. Current is taken across V_GS on asinh(I / I_0), with I_0 = 1 nA x W/L,
which is linear near zero and logarithmic above I_0, so a 50 mV step through
threshold does not turn an exponential into a chord. Along V_DS, current
takes a cubic Hermite step on the tabulated gds from V_DS = 0 up, because near
threshold it bends within a few kT/q of 0 V, where a chord on the 50 mV grid
was 30 % low at 12.5 mV. Below 0 V the step stays linear, because ngspice
gives a reversed device's gds in the swapped frame. Between sizes, gds is
taken as the V_DS derivative of the blended current.

Between sizes, values per um of width are blended from the four neighbouring
sizes. The rule differs by kind of column, because the kit's devices scale
differently with width and length.

============================  ==========================  =====================
Column                        Across W                    Across L
============================  ==========================  =====================
current                       linear in 1/W, on asinh     linear in 1/L, on asinh
charges and capacitances      linear in 1/W               linear in L
============================  ==========================  =====================

The threshold and the effective width move with 1/W in the kit's models, and
gate charge grows with gate area, so it is linear in L where current is
closer to linear in 1/L. A blend of charge in 1/L was 12 to 27 % of the
column's range off at 8.5/0.7 um. A look-up outside the swept voltages, widths
or lengths is an error that names the axis and the range.

The length grid is denser than the five bin edges because current is not
linear in 1/L over a factor of two. Near threshold the kit's current is not
even monotonic in L (a 1 um wide NMOS at V_GS = 0.8 V carries 9.8, 10.3 and
7.8 uA per um at L = 0.25, 0.35 and 0.5 um), and on the five bin-edge lengths
the blend missed direct runs by up to 18 % above threshold. The steps below
0.25 um are halved again, because the threshold rolls off fastest there.

Fits
----

``elkin fit`` fits every swept size with lmfit and writes
``build/sky130/tt/fit/params.json`` and a report. Each fit has a residual
limit in the ``[fit]`` table of ``config/sky130.toml``, and a fit that misses
its limit, or ends on one of its parameter bounds, stops the run with the fit
named. The report of the run that made the sample library is committed as
``doc/device_fits.md``.

==================  =========================================================
Parameter           Definition
==================  =========================================================
V_T                 constant-current threshold at V_SB = 0, linear and
                    saturated drain
gamma, phi          V_T(V_SB) = V_T0 + gamma (sqrt(phi + V_SB) - sqrt(phi)),
                    fitted on V_SB = 0, 0.2 ... 1.6 V and checked on the odd
                    tenths it never saw (limit 3 mV on each)
alpha, K, V_D0,     piecewise alpha-power law with its own threshold, fitted
lambda, V_T         on log current from 0.2 V above threshold to VDD and from
                    V_DS = 0.05 V to VDD (limits 8 % rms, 40 % worst point)
R_eff               0.75 VDD / I_on x W, with I_on at V_GS = V_DS = VDD
I_eff               (I_D(VDD, VDD/2) + I_D(VDD/2, VDD)) / 2 per um
C_g                 gate charge over a gate swing at V_DS = 0, over VDD, per um
C_gd                extra gate charge when the drain swings the other way over
                    a full switching swing, over VDD, per um (Miller)
C_d                 drain charge of an off device over a drain swing, junction
                    included, over VDD, per um
mu                  mean R_eff per um of the PMOS over that of the NMOS, at
                    L = 0.15 um and W = 0.42, 0.65, 1, 2, 4 and 7 um
==================  =========================================================

Over the whole V_SB range the square-root law misses its 3 mV on the short
NMOS (5.2 mV on the fitted points at 0.42/0.15 um). Where the law of a size and
drain misses either limit, that size and drain take the law plus its measured
residual at the fitted points, linear between them, as their body-effect
model, and that model must stay within 3 mV on the unseen odd tenths. The law
and its residuals stay in the report as the explanation. The report gives how
many sizes and drains take the table and the worst unseen error of the model.

The alpha-power law cannot follow DIBL at L = 0.15 um with one threshold, so
its worst point sits at the low-V_GS and low-V_DS corner of its range (29 %
on the 7/0.15 um NMOS). It is reported with its residuals and feeds no drive
current. mu keeps the definition of the on-current run it replaces and gives
the same 3.53 (R_eff 2823 ohm um for the NMOS and 9976 ohm um for the PMOS),
so the committed netlists keep their devices.

I_dsat at 7/0.15 um and |V_GS| = |V_DS| = 1.8 V is recomputed for the NMOS,
the standard PMOS and the high-threshold PMOS and printed beside the
documented 3.512, 1.347 and 1.003 mA (The switch, on the PMOS, and CMOS logic,
Device strengths in an open kit). The documented figures are compared only.

=====================  ===========  ===============  =========
Model                  Swept (mA)   Documented (mA)  Ratio
=====================  ===========  ===============  =========
nfet_01v8              3.532        3.512            1.006
pfet_01v8              1.341        1.347            0.995
pfet_01v8_hvt          0.975        1.003            0.972
=====================  ===========  ===============  =========

Each kind of fitted figure is compared once with a second simulation in
``tests/test_hand_devices.py``: R_eff, I_eff and I_dsat against one ``op``,
C_g, C_gd and C_d against a transient, C_g against C_ox L from the model's
toxe within the overlap share, and V_T at V_SB = 0.9 V against a gate sweep
of its own.

Stack model
-----------

``elkin/stack.py`` solves a k-high series stack, bottom device first, for the
internal node voltages at which every device carries the same current. Each
device takes its current from the tables at its own V_DS and at
V_GS - dV_T, where dV_T = gamma (sqrt(phi + V_SB) - sqrt(phi)), with the
measured residual where the law misses its limit, is the fitted
shift for its own V_SB, blended between the two drain levels by its V_DS and
between sizes in W and 1/L. Nothing in the model is fitted to stacks. The
solve bisects on the current and finds each node with Brent's method, both
capped by iteration counts, and a device driven outside the tables is an
error. A PMOS stack is solved in the mirrored frame, with voltages measured
down from VDD.

Checks under sign-off
---------------------

Two benches run under ``signoff`` and simulate afresh with its header and the
cell's netlist. Both are accuracy rows, so neither may stand on the pending
list.

==========  ==========  =====================================================  ===========
Bench       Cell        Figure                                                 Bound
==========  ==========  =====================================================  ===========
stack       nand3_x1    ``vt_error_mv``: body-effect threshold at the odd      20 mV
                        tenths of V_SB against a direct sweep
stack       nand3_x1    ``current_error_pct``: 2- and 3-high NMOS and 2-high   10 %
                        PMOS stacks at V_G = 0.9, 1.2 and 1.8 V against ngspice
tables      inv_x1      ``error_pct``: interpolated current and charges        5 %
                        against direct op points off the grid
==========  ==========  =====================================================  ===========

The stack bench measures the 3-high NMOS stack through nand3_x1 itself, and
the 2-high NMOS and PMOS stacks of aoi21_x1 as kit devices at the sizes its
stack rule gives. The tables bench measures the two devices of inv_x1 through
the cell, and kit devices halfway in 1/x through the middle interval and
through the last interval of the width and length grids. Currents are judged
from each device's own threshold up, and charges and capacitances as a share
of their column's range over 0 to VDD. The current below threshold is
recorded as ``subthreshold_error_pct`` with no bound, because the blend
between lengths cannot follow an exponential there. The bench also records
the three I_dsat figures as goals with no bound.

The planted fault ``tests/faults/stack_no_body.patch`` multiplies the stack
model's body shift (law and residual) by zero, and ``signoff`` must see
``stack_vt_error`` fail with it.

Measured figures
~~~~~~~~~~~~~~~~

These figures come from the ``signoff run`` of 2026-12-21 on the main build
of commit ef1e43e, where the threshold sweep runs to V_SB = 1.6 V and the
stack bench checks the odd tenths up to 1.5 V.

============================  ========  =====================================
Figure                        Value     Worst case
============================  ========  =====================================
``vt_error_mv``               2.13 mV   nfet_01v8 1.95/0.15 um, V_DS 0.05 V,
                                        V_SB 0.1 V
``current_error_pct``         2.61 %    aoi21_x1 2-high NMOS at V_G = 0.9 V
                                        (22.58 uA direct, 21.99 uA model)
``error_pct``                 1.90 %    nfet_01v8 2.4/0.273 um, V_GS 0.925 V,
                                        V_DS 0.925 V (74.95 uA direct,
                                        73.53 uA table)
``subthreshold_error_pct``    58.6 %    pfet_01v8_hvt 2.4/0.273 um at
                                        V_GS 0.325 V
============================  ========  =====================================

The body effect of the nand3_x1 NMOS (1.95/0.15 um) raises its threshold by
122.8 mV at V_SB = 0.9 V with the linear drain (677.8 to 800.6 mV) and by
170.5 mV at 1.5 V (to 848.3 mV), measured directly in the stack bench, where
the model gives 121.1 and 171.9 mV. With the planted fault the stack bench's
worst threshold error is 217.2 mV (the nand3_x1 PMOS at V_SB = 1.5 V).

Known limits
~~~~~~~~~~~~

The second design review of the device tables (``doc/design_review.rst``,
findings D1 to D6) found cases that the tables and the stack model do not
serve yet. The body-effect fit now covers V_SB up to 1.6 V, so a stack whose
lower device is off, with its internal nodes near 1.5 V, is solved (D2).
``tests/test_stack.py`` holds its current to 10 % of a direct op (it is 5 %
high), while its nodes come out 61 mV above the op's, against 50 mV asked,
and stand as a listed miss. A stack whose
node would rise past 1.6 V (two lower devices off) is still refused by the
stack model. The tables bench does not sample below
V_DS = 0.125 V, and ``tests/test_device_tables.py`` holds the low-drain
current near threshold to 5 % of direct op points instead.
