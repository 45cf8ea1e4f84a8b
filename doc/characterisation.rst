Characterisation
================

ELKIN measures every figure of its Liberty in its own ngspice runs of the
committed cell netlists, with the kit's tt models loaded from
``libs.tech/combined/sky130.lib.spice``. This page describes how the six cells
of this release are sized and measured, and gives the figures of the run that
made the sample library in ``doc/samples/elkin_tt.lib``.

Sizing
------

The P/N ratio mu comes from the device fit (``elkin fit``, described in
``doc/devices.rst``). R_eff = 0.75 VDD / I_on per um of ``nfet_01v8`` and
``pfet_01v8_hvt`` at L = 0.15 um and |V_GS| = |V_DS| = 1.8 V is taken from
the device tables at W = 0.42, 0.65, 1, 2, 4 and 7 um, and mu is the ratio of
the mean PMOS and NMOS values, rounded to two decimals. A width under 0.42 um
is refused, because the kit's models have no bin there.

A device on a longest series path of k devices gets width k W_u (NMOS) or
k mu W_u (PMOS), with W_u = 0.65 um, rounded to 0.01 um. Every device terminal
gets junction geometry, because the kit's device subcircuits default ad, as,
pd and ps to zero:

============================  ==================  ===================
Terminal                      Area                Perimeter
============================  ==================  ===================
on a rail or a cell port      W x 0.29 um         2 (W + 0.29 um)
on an internal stack node     W x 0.21 um / 2     W + 0.21 um
============================  ==================  ===================

The perimeter includes the gate edge, as the kit's model (permod 1) expects.
The internal strip is shared by the two devices of the stack, so each takes
half of it. The cell area in Liberty is the active area, each device's width
times its gate length and its two strips.

Inverters and static gates of strength s take s times the widths of the rule,
so inv_x4 is four inv_x1 in parallel and nor2_x2 is a nor2 of twice the unit
strength. aoi21_x1 is sized on its longest series paths: the A1, A2 pair is
two high in the pull-down and B1 in series with the A1 or A2 PMOS is two high
in the pull-up. The widths below are at the fitted mu = 3.53.

=========  =======  ================================================  ============
Cell       Devices  Widths (um)                                       Area (um^2)
=========  =======  ================================================  ============
inv_x1     2        N 0.65, P 2.29                                    2.1462
inv_x4     2        N 2.6, P 9.18                                     8.5994
nand3_x1   6        N 1.95 (three in series), P 2.29 (three)          7.8426
nor2_x2    4        N 1.3 (two), P 9.18 (two in series)               11.9042
aoi21_x1   6        N 0.65 (B1), 1.3 (A1, A2 in series), P 4.59       9.3961
mux2_x1    12       see below                                         14.9533
=========  =======  ================================================  ============

Sizing of mux2_x1
-----------------

mux2_x1 (Y = S ? A1 : A0) is built in three stages rather than as one
static gate. Each data input drives its own inverter (A0 onto a0b, A1 onto
a1b), a transmission gate passes one of the two inverted nodes onto m, and
an output inverter restores m onto Y. A select inverter makes sb for the
gates. TG0 conducts while S is low and TG1 while S is high, which makes A0
and A1 positive unate and S non-unate. Each gate pairs an NMOS and a PMOS in
parallel, because a single pass device would deliver a degraded level, and
the output inverter is there because a transmission gate does not restore
levels (CMOS logic, Why a single stage must invert).

=======  ===========  ==================
Port     Direction    Function
=======  ===========  ==================
A0       input        data, passed while S = 0
A1       input        data, passed while S = 1
S        input        select
Y        output       (A0 & !S) | (A1 & S)
VPWR     supply       PMOS sources
VGND     supply       NMOS sources
VPB      well         PMOS bulk
VNB      well         NMOS bulk
=======  ===========  ==================

You size the cell with the same stack rule as the static gates (CMOS logic,
Sizing stacks and logical effort). When m is driven, the current flows from a
rail through an input-inverter device and then through a pass device, which
makes that path two devices high. Every input-inverter device and every pass
device therefore gets 2 W_u (NMOS) or 2 mu W_u (PMOS). The select inverter and
the output inverter drive their nodes through a single device and get W_u and
mu W_u. The cell drives its output like inv_x1. The widths below are at the
fitted mu = 3.53 with W_u = 0.65 um, rounded to 0.01 um.

======  ====  =====================  ==========  ==========
Device  Type  Drain, gate, source    Width       At mu = 3.53 (um)
======  ====  =====================  ==========  ==========
MNI0    N     a0b, A0, VGND          2 W_u       1.30
MPI0    P     a0b, A0, VPWR          2 mu W_u    4.59
MNI1    N     a1b, A1, VGND          2 W_u       1.30
MPI1    P     a1b, A1, VPWR          2 mu W_u    4.59
MNS     N     sb, S, VGND            W_u         0.65
MPS     P     sb, S, VPWR            mu W_u      2.29
MNT0    N     m, sb, a0b             2 W_u       1.30
MPT0    P     m, S, a0b              2 mu W_u    4.59
MNT1    N     m, S, a1b              2 W_u       1.30
MPT1    P     m, sb, a1b             2 mu W_u    4.59
MNO     N     Y, m, VGND             W_u         0.65
MPO     P     Y, m, VPWR             mu W_u      2.29
======  ====  =====================  ==========  ==========

The junction rule above applies at every terminal. A terminal on a rail, on a
cell port, or on an internal net that no second device of the same kind
touches gets its own contacted strip. Node sb joins only one NMOS drain and
one PMOS drain, which leaves MNS and MPS contacted on both sides. Nodes a0b and
a1b join an input-inverter device to the pass device of the same kind, and m
joins the two pass devices of each kind. Each of these nodes is one shared
strip per kind, and every device on it takes half. The four pass devices have
shared strips on both terminals. ``elkin`` computes the cell area with the
same rule, which gives 14.9533 um^2 at mu = 3.53.

Note that a0b, a1b and m must also reach the diffusion of the other kind
through metal, and a layout will need a contact on these strips. The netlist
keeps the narrower shared strip there, which makes its junction area and
perimeter at these three nodes smaller than a contacted strip would give.

``elkin effort`` predicts mux2_x1's g and p from the stage solve of the
whole cell, as ``doc/prediction.rst`` describes.

Arcs and measurement
--------------------

Every input is characterised at every side-input state that lets it move the
output, for both edges. The input is a straight ramp whose 20 to 80 % time is
the index value, so its full swing lasts slew / 0.6. The load is an ideal
capacitor behind a zero-volt source, which carries its current. VPWR and VPB
share one source, and VGND and VNB share another. The thresholds (50 % for
delay, 20 and 80 % for slew) and every unit are read from the kit's tt Liberty
header at run time.

Each point runs one transient with three edges of the measured input: an edge
from the operating point, its return, and the same edge again. Each phase of
this toggle, from the start of one edge to the start of the next, lasts the
full input ramp, plus 8 R C, plus 0.2 ns, and doubles each time the window
below does. R is the larger of R_eff(N) / W_u and R_eff(P) / (mu W_u), divided
by the cell's strength, and C is the load plus 10 fF for each unit of strength.
Delay and slew are taken from the slower of the first and the last edge. The
first starts with the internal nodes of a stack at their static levels, the
last after a toggle that leaves them lower, and on nand3_x1 input C the two
differ by up to 10 %. The time step is held by ngspice's truncation-error
control alone, at ``trtol`` = 0.02 with no cap, the setting that the step study
under `Engine cost`_ chose. Energy and pin charge are taken from the last edge,
so floating nodes start from the state a previous toggle leaves, and the energy
figures hang on this history. On the vectors of the table under `Slow tails`_
the energy depends on it, and on some of them a longer hold or more toggles
before the edge give an energy that differs by more than the bound,
max(5 %, 0.5 fJ).

The charges through VPWR, the load and the measured input are read from
integrators in the deck. Each is a behavioural current source that copies its
branch current into a 1 fF capacitor, so the capacitor's voltage holds the
charge in femtocoulombs. It is stepped by the circuit's own integration
method, so it holds the charge of the solution as stepped. ngspice's
``meas ... integ`` draws a trapezoid through the time points instead, and on a
fast edge taken in a few long steps it misread the pin capacitance by 0.42 %
and the energy by 0.25 fJ even at a 3 ps cap, against a run at 0.25 ps.

The internal energy of an arc is VDD x Q(VPWR) - E_load - E_leak over the
window. E_load is VDD times the net charge into the load capacitor where that
charge is positive, and E_leak is VDD (I_before (t50 - t0) + I_after
(t_end - t50)), with the static supply currents of the two states and the
output's 50 % crossing t50. The window starts 10 ps before the measured ramp.
It is settled when, at its end, the output is within 1 % of its rail, the
supply current is within 1 % of its peak excursion from I_after, and at least
five input ramps have passed. The first edge must also have crossed all of its
thresholds before the input turns back. A window that is not settled is doubled, at most
four times, and one that never settles stops the run. The deck prints only the
raw charges and times, and ``elkin/energy.py`` turns them into energy on every
run, so a change to the arithmetic needs no new simulation.

Pin capacitance is the charge the input source moves over its swing, divided
by VDD, at the middle point of the grid, for the rise and the fall of the
input. Leakage is VDD times the static VPWR current in every input state, at
gmin = 1e-15 S, the value that ``signoff/elkin.toml`` gives ``signoff``. At the
default gmin of 1e-12 S the gmin currents alone are of the order of the
cells' leakage.

A timing group holds, at each grid point, the slowest side state of its pin.
Where one table cannot serve every state, because a state's delay lies below
the slowest state's by more than the arc bound, max(5 %, 2 ps), at any grid
point, the pin gets one timing group per side state instead, each with its
``when``, an ``sdf_cond`` of the same state and the timing sense that the
state gives. OpenSTA then times a design whose side inputs are tied at the
arc of that state, and writes each state's IOPATH under its ``COND`` in SDF.
Two pins need it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side states
     - Largest gap to the slowest state
   * - aoi21_x1 B1
     - (A1, A2) = (0, 0), (0, 1), (1, 0)
     - 91.2 ps at (0, 0), 9.9 times the bound, Y rising
   * - mux2_x1 S
     - (A0, A1) = (0, 1), (1, 0)
     - 355.7 ps at (0, 1), 64 times the bound, Y rising

The two data inputs of mux2_x1 come out the same in both states of the other
data input, and every other input of the six cells has one sensitising state.
The gaps are the largest in the characterisation of commit 228a17b. The
``specify`` path of such a pin in ``cells/CELL.v`` takes the slowest state's
middle entry, because one module path stands for every state. Internal power
is written once per side state, each with its own ``when``.

Hidden power
------------

An input change that leaves the output still also draws energy. It is
characterised at every side-input state where the output stays still (nand3_x1
input A has three: (B, C) = (0, 0), (0, 1) and (1, 0)), for the rising and the
falling input, over the cell's ten starting slews and at the least load of its
grid (0.5 fF). The energy is defined as for an arc, with the leakage baseline
split at the input's 50 % crossing, and each measured edge follows the toggle
of `Arcs and measurement`_. The window is settled when the output is within 1 %
of its rail at the measured edge and at the window's end, the supply current is
within 1 % of its peak excursion, and five input ramps have passed. Each side
state is written in the input pin's group as its own ``internal_power`` with
its ``when``, and with ``rise_power`` (input rising) and ``fall_power`` (input
falling) on a template over input transition alone. The slews that refinement
inserts serve the delay tables and are left out of these tables. The six cells
have 24 such states, 48 vectors with both edges and 480 transients.

A rising input couples its edge onto the held output, which the conducting
network returns to VPWR, so on a single-stage cell its hidden energy is
negative. In the sample library (commit 75da589), nand3_x1 input A at
(B, C) = (0, 0) holds -8.874 fJ at 10 ps and -8.605 fJ at 1.5 ns rising, and
+8.886 to +8.918 fJ falling. Each input of mux2_x1 drives an inverter of its
own, and its falling inputs hold 20 to 30 fJ. Its rising ones climb with slew,
from -3.281 fJ at 10 ps to +1.334 fJ at 1.5 ns on A0 at (A1, S) = (0, 1).

``signoff`` compares each pin's rise plus fall energy with its own ngspice run
within a factor of 1.35, and it starts each edge from the DC operating point
with no toggle before it. On most vectors the two starts agree, but where an
internal node floats between the edges they do not. In the ``signoff`` run of
commit 75da589, nand3_x1 A at (B, C) = (1, 0) gave 9.503 fJ from the DC start
against the library's 0.0886 fJ after the toggle, nor2_x2 A at B = 1 gave
6.217 against 0.63 fJ, and aoi21_x1 B1 at (A1, A2) = (1, 1) gave 5.141 against
0.3995 fJ. The DC start charges the floating node on the first rising edge, and
the toggle has charged it already. These three items stand in
``signoff/pending`` as tool rows, and the energy bench holds the same tables on
the design's own definition.

Slow tails
----------

Some input changes leave a node charging slowly through a device that has
just turned off, so their energy keeps growing long after the output and the
supply current have settled. The settle rule cannot see a creep of tens of nA
against a peak of hundreds of uA. Every arc and hidden vector of every cell is
therefore read again at twice its settled window, in the same transient that
measures it for the tables, so the check adds no session. An arc is read at
five fixed points, the four corners and the middle of the cell's starting
grid (refinement keeps the corners, and the middle stays a grid point). A
hidden vector is read at the first, middle and last starting slew at the
least load. A vector whose energy moves by 0.1 fJ or more at any of its points
has a slow tail. The report point of every vector (the middle starting slew,
550 ps, and the least load, 0.5 fF) also runs on to 100 ns after the edge, and
the growth per decade is taken over that span. ``elkin characterise`` prints
the slow-tail vectors and writes the table below to
``build/sky130/tt/char/tails.rst``. You can write it again from the
characterisation records with ``python -m elkin.tails report``.

The Liberty keeps the settled-window value, as the window rule defines it. The
energy of these vectors depends on the time to the next event. Up to 100 ns
after the edge it grows by 0.37 to 0.92 fJ at the report point, more than the
0.5 fJ bound on eight of them, and by 0.28 to 0.70 fJ for each decade of time.
The Tail column holds at the report point only. A faster edge settles sooner
and has a larger tail, and on a hidden vector an input toggled with long holds
draws less than the table, so the column is no correction there. nor2_x2 B
rising with A = 1 (hidden) moves only at the fastest slew, and its tail at the
report point is 0.006 fJ.

=============================================  ============  ===============  =======  =======  =========  ======  ========  ==========
Vector                                         Worst change  At               Settled  Doubled  To 100 ns  Tail    Window    Per decade
=============================================  ============  ===============  =======  =======  =========  ======  ========  ==========
nand3_x1 B falling, (A, C) = (1, 1)            +0.117        0.01 ns, 0.5 fF  24.300   24.400   24.674     +0.373  4.783 ns  +0.283
nand3_x1 C falling, (A, B) = (1, 1)            +0.293        0.01 ns, 0.5 fF  32.362   32.587   33.188     +0.826  4.783 ns  +0.626
nand3_x1 A rising, (B, C) = (1, 0) hidden      +0.208        0.55 ns, 0.5 fF  -8.331   -8.123   -7.527     +0.803  4.783 ns  +0.609
nand3_x1 B falling, (A, C) = (0, 0) hidden     +0.188        0.55 ns, 0.5 fF  7.922    8.110    8.675      +0.753  4.783 ns  +0.570
nor2_x2 B rising, A = 0                        +0.351        0.01 ns, 0.5 fF  2.788    3.057    3.708      +0.920  4.783 ns  +0.697
nor2_x2 A falling, B = 1 hidden                +0.244        0.55 ns, 0.5 fF  12.771   13.014   13.654     +0.883  4.783 ns  +0.669
nor2_x2 B rising, A = 1 hidden                 +0.182        0.01 ns, 0.5 fF  -28.774  -28.773  -28.768    +0.006  4.783 ns  +0.005
aoi21_x1 A1 rising, (A2, B1) = (1, 0)          +0.258        0.01 ns, 0.5 fF  3.867    4.073    4.579      +0.712  4.783 ns  +0.539
aoi21_x1 A2 rising, (A1, B1) = (1, 0)          +0.259        0.01 ns, 0.5 fF  3.636    3.842    4.347      +0.711  4.783 ns  +0.539
aoi21_x1 B1 falling, (A1, A2) = (1, 1) hidden  +0.189        0.55 ns, 0.5 fF  6.601    6.789    7.286      +0.685  4.783 ns  +0.519
=============================================  ============  ===============  =======  =======  =========  ======  ========  ==========

Energies are in fJ. Worst change is the largest move at the fixed points, and
At is where it was read. Settled, Doubled and To 100 ns are read at the report
point, and Tail is To 100 ns less Settled. The other 74 vectors move by at most
0.091 fJ (nand3_x1 A rising with (B, C) = (0, 0), hidden), and a few of those
still grow by up to 0.36 fJ to 100 ns. The check reads only its fixed points,
so a vector that passes 0.1 fJ between them is not listed. The figures come
from the main job of the ``.ci/run`` of commit f781c67 on two cores.

The cause was read on nor2_x2 B rising with A = 0, whose output falls. Before
the edge both PMOS devices conduct and their shared node p1 sits at VDD. B
turns off the top device (MP1), and p1 then discharges through MP0 into the
falling output. Once p1 nears MP0's threshold, the current falls to nA, and
the junctions of p1 to the n-well on VPWR keep drawing charge as its voltage
drops. ``python -m elkin.tails cause`` reads the node and the supply current
at the report point (run at commit f781c67).

=====================  ===========  ==============  ===============
Time after the edge    V(p1)        VPWR current    Energy
=====================  ===========  ==============  ===============
4.783 ns (settled)     0.7532 V     49.85 nA        2.788 fJ
9.567 ns (doubled)     0.7186 V     20.06 nA        3.057 fJ
30 ns                  0.6721 V     5.033 nA        3.408 fJ
100 ns                 0.6311 V     1.291 nA        3.708 fJ
=====================  ===========  ==============  ===============

The junction charge comes from a sweep of p1's own junctions
(``decks/junction.sp``). It places MP0 and MP1 with their netlist geometry,
every terminal but the bulk on the swept node, and integrates the node-side
``capbd`` and ``capbs`` of the devices whose bulk is on VPB. The two shared
strips hold 6.005 fF with p1 at VDD. As p1 falls from 0.7532 V at the
window's end to 0.6311 V at 100 ns, their junctions draw 0.4963 fC from the
n-well, and VPWR delivers 0.5110 fC over the same span (a ratio of 1.030).
``tests/test_tails.py`` holds that ratio within 20 %.

The device tables hold the junction of a contacted strip only. Scaled to p1's
strips by area, as the stage solve did until the ring-edge change, they gave
0.3202 fC, 0.645 of the sweep. The gate-edge sidewall (``cjswg``, 0.25 fF/um
in the kit's PMOS card) is as long on a shared strip as on a contacted one, so
an area share undercounts it. The stage solve now builds each junction from
the tables' strip sweep (see Device tables, fits and stacks, Junction strips),
and gives 0.4961 fC, 1.000 of the sweep.

Grid and refinement
-------------------

Each cell starts with ten slews (0.01 to 1.5 ns, denser above 0.5 ns) and nine
loads, log-spaced from 0.5 fF to the kit's ``max_capacitance`` of the same
function and drive (inv_1: 0.1813 pF, inv_4: 0.5631 pF, nand3_1: 0.1465 pF,
nor2_2: 0.1419 pF, a21oi_1: 0.0742 pF, mux2_1: 0.1730 pF). The output pin
carries ``max_transition`` at the top of the slew axis (1.5 ns), and the
library header carries the lowest of these as ``default_max_transition``,
because place-and-route tools repair against it. The slowest arc of
each output edge at the middle of the grid is the pilot. Every interval
midpoint of the pilot's delay and slew tables is simulated: along each axis at
every line of the other, and each cell centre. Where a midpoint differs from
the bilinear value by more than half of max(5 %, 2 ps), the midpoint is
inserted for the whole cell. A missed centre is split along the axis whose own
midpoints explain it best. Passes repeat over the new intervals until none
misses.

A midpoint is read for its delay and slew only, so its transient is shorter
than a grid point's. Its toggle's phases take 4 R C in place of the 8 R C of
`Arcs and measurement`_, and its run ends one such phase after the measured
edge, once the output is within 1 % of its rail, without waiting for the supply
current or for five input ramps. Over 480 midpoint transients of nand3_x1,
aoi21_x1, mux2_x1 and inv_x4 at 4 R C, every output settled and no delay or
slew moved by more than 0.005 ps from the 8 R C phases. Its time step is held
as a grid point's is, by the row that the step study chose for it. A midpoint
that an inserted line passes through is simulated again with the full window,
because the table also carries its energy. With these shorter pilots the
characterisation chose the same lines and wrote the same tables, point for
point, as with full pilots (code of commit 44fc0fa against the main job of
ef1e43e).

The refinement stops the run when an axis would pass 16 points or when the
pilot transients would pass 1,500 in a cell, so a table is never written with
intervals left unchecked. The cap covers every midpoint of a 16 by 16 table on
both edges (1,410).

=========  ====  ===========  =================
Cell       Arcs  Final grid   Pilot transients
=========  ====  ===========  =================
inv_x1     2     13 x 10      782
inv_x4     2     13 x 14      1,218
nand3_x1   6     11 x 9       534
nor2_x2    4     12 x 9       602
aoi21_x1   10    12 x 9       602
mux2_x1    12    10 x 9       466
=========  ====  ===========  =================

Results
-------

The figures below come from the main job and the ``signoff`` run of commit
b712297 on 2026-12-21 (``make JOBS=2`` in a clean clone on two cores,
config/sky130.toml afb2499f0e4d), which also wrote the sample library and the
grids above. The ``.ci/run`` of commit 6ac092c wrote the same tables and gave
the same figures. ``signoff`` simulated every delay and slew table
of the six cells again at one grid point and at one point between grid points.
The error is the table's value less ngspice's, and where ngspice ran several
side states the nearest of them is taken.

=========  ============  ==============================  ===================================
Cell       Items         Worst delay or slew error       Where
=========  ============  ==============================  ===================================
inv_x1     8 timing      -0.61 ps (-1.0 %)               A-Y rise slew, between points
inv_x4     8 timing      +0.45 ps (+0.8 %)               A-Y fall slew, between points
nand3_x1   24 timing     -4.00 ps (-2.0 %)               A-Y fall delay, between points
nor2_x2    16 timing     -1.91 ps (-1.7 %)               B-Y fall delay, between points
aoi21_x1   24 timing     -0.96 ps (-0.8 %)               A1-Y fall slew, between points
mux2_x1    24 timing     -2.00 ps (-1.3 %)               S-Y fall delay, between points
=========  ============  ==============================  ===================================

The bound is max(5 %, 2 ps), and the worst item uses 0.39 of it (nand3_x1).
``signoff`` compares capacitance, leakage and rise-plus-fall energy within a
factor of 1.35 only. On those items the written values and its own runs agree
as follows.

=========  ================================  ========================  ==========================
Cell       Pin capacitance (fF)              Leakage (pW), per state   Rise plus fall energy (fJ)
=========  ================================  ========================  ==========================
inv_x1     A 3.422 (3.417 to 3.422)          0.2082 and 2.119, equal   7.956 against 8.031
inv_x4     A 13.67 (13.67)                   1.156 and 2.423, equal    29.91 against 30.27
nand3_x1   A 5.395 (3.549 to 5.394)          0.0719 to 6.356, equal    21.21 against 21.26
nor2_x2    A 11.69 (5.944 to 11.7)           0.101 to 1.407, equal     31.82 against 31.87
aoi21_x1   B1 5.855 (2.984 to 5.86)          0.1724 to 1.711, equal    17.6 against 17.66
mux2_x1    S 8.128 (5.996 to 8.97)           3.745 to 9.132, equal     64.6 against 64.66
=========  ================================  ========================  ==========================

The energy figures are at slew 10 ps and load 0.5 fF. Energy at points the
tables never saw is held to a tighter bound by the energy bench below.

Energy bench
------------

The ``energy_CELL`` benches read the internal-power tables of the written
library with liberty-parser and simulate them again in ngspice between grid
points. Each bench has its own deck (``decks/energy_check.sp``) and its own
arithmetic, and neither shares code with ``elkin/energy.py``, the measurement
code of ``elkin/arcs.py`` or ``decks/arc.sp``, so a fault planted in the
characterisation cannot hide itself. You can run one cell alone with
``signoff sim signoff/elkin.toml energy_nand3_x1``.

Every arc table (each ``rise_power`` and ``fall_power`` of each
``internal_power`` group of Y) is simulated at three points: the centre of its
middle cell, the centre of its last cell on both axes, and the centre of one
cell off the diagonal, at the second slew interval and the second-last load
interval. On a grid too small to keep that cell apart from the other two, the
first slew interval and the last load interval are taken instead. Every hidden
table is simulated at the centre of the middle and of the last slew interval,
at the least load of the cell's grid. The table's value at a point is
interpolated bilinearly in the table's own index values, as OpenSTA does, and
linearly for hidden power.

The deck holds the side inputs at the levels of the group's ``when`` and drives
the measured input through one full toggle before the measured edge. Its phases
follow the rule of `Arcs and measurement`_, with R fixed at 5,000 ohm divided
by the cell's strength in place of the fitted one. For each point it runs
``op`` in the states before and after the edge for the static currents, and one
transient whose window follows the rule of the characterisation. A window that
has not settled is doubled together with the toggle's phases, at most four
times, and a window that never settles stops the bench with the point named.
The figure is the worst \|table - ngspice\| / max(5 % of \|ngspice\|, 0.5 fJ)
over every table of the cell, and its spec row allows at most 1. The bench
fails, and prints no figure, when the library cannot be read, a table or a side
state of hidden power is missing, a point lies outside a table's index, or a
measurement is missing or not finite.

Each transient also runs on to twice its settled window, and the bench reads
its charges again there by its own arithmetic. It prints every point whose
energy moves by 0.1 fJ or more, with both energies, and then how many of its
transients had such a slow tail. These are log lines, not figures, and they
show you the size of the window convention on the points the bench checks. A
point without the second reading fails the bench like any other missing
measurement.
In the ``signoff`` run of the ``.ci/run`` of commit f781c67 the bench met 22
such points, 9 of 54 on nand3_x1, 5 of 20 on nor2_x2 and 8 of 58 on aoi21_x1,
moving by 0.102 to 0.306 fJ. They belong to the vectors in the table of Slow
tails. inv_x1, inv_x4 and mux2_x1 had none.

The figures below come from ``signoff sim`` of each bench on the library that
``elkin characterise`` and ``elkin lib`` wrote at commit b016b4c. No window
needed a doubling.

=========  ===========  ==================  ==================
Cell       Transients   worst_energy_ratio  worst_hidden_ratio
=========  ===========  ==================  ==================
inv_x1     6            0.0666              none
inv_x4     6            0.0861              none
nand3_x1   54           0.1080              0.0457
nor2_x2    20           0.3215              0.0535
aoi21_x1   58           0.1968              0.0473
mux2_x1    60           0.6080              0.0543
=========  ===========  ==================  ==================

The worst arc point is mux2_x1 S rising at A0 = 0 and A1 = 1, at slew 0.055 ns
and load 0.0617 pF, where the table holds 10.61 fJ and ngspice gives 10.30 fJ.

Path bench
----------

The ``paths`` bench times four short paths of the team's cells with OpenSTA on
the written library and compares each delay with a direct ngspice transient
of the same path built from the committed transistor netlists. The paths are
the structural netlists in ``tests/cases/paths``, each with one input ``din``
and one output ``dout`` and its side inputs tied to ``1'b0`` or ``1'b1``, so
that every path passes both edges. Between them they use every input of every
cell, and in ``path_fanout`` the net n1 drives two more inputs whose outputs
are left open. You can write the transistor twins alone with ``elkin paths``,
which places them in ``build/sky130/tt/paths`` and simulates nothing, and run
the bench with ``signoff sim signoff/elkin.toml paths``.

Each path is timed at two input slews, the smallest of the grid (0.01 ns) and
its middle value (0.35 ns), on both edges of din, with a fixed 10 fF load on
dout (``[paths]`` in ``config/sky130.toml``). The slew is the Liberty's 20 to
80 % time, so the direct run drives din with a linear ramp of slew / 0.6 from
rail to rail. OpenSTA reports the max and the min path from each din edge to
dout, which must run through the same pins with the edges of the path's
logic. The max path's delay is compared with the direct delay from the 50 %
crossing of din to the 50 % crossing of dout. The min path may come out
faster but never slower. OpenSTA keeps the least and the largest slew of
every arc into a pin, those that a tie or a ``when`` disables included, so
on path_fanout the max path reads 64.4 ps at u2/Y, the slew of the disabled
(A1, A2) = (1, 0) arc, where the arc of the tied state gives 41.3 ps. The direct deck
(``decks/path.sp``) also measures the 50 % crossing of every net on the route,
so the bench prints the stage delays of both sides, and it fails when a net
has not settled within 1 % of its rail before the next edge. One ngspice
session runs both slews of a path, eight transients in all.

signoff hands the bench the netlist of one cell, so the bench names nand3_x1
and includes the committed netlists of the other five cells from ``cells/``
itself, never nand3_x1 a second time. ELKIN writes no SPEF, so the SDF's
INTERCONNECT delays are zero and no wire parasitics enter either side. The
only load on a net is the input capacitance of the pins on it, and on dout the
fixed load.

OpenSTA writes an SDF of each path at each slew with six digits (1 fs). A
fresh OpenSTA session reads it back and must annotate every arc without a
warning. Icarus Verilog then simulates the path's netlist with the cells'
Verilog models annotated from that SDF, compiled with ``-gspecify
-ginterconnect -Tmax``, and ``vvp`` runs with ``-sdf-warn``. Any line of the
compiler's or the simulator's log that holds an error or a warning fails the
bench, because ``vvp`` exits 0 even when it annotated nothing. The one
exception is ``COND not supported``. Icarus Verilog 13 takes no ``COND``
entry, so the arcs that the library writes per side state (aoi21_x1 B1 and
mux2_x1 S) keep their models' ``specify`` delays. The bench counts those
lines and goes on, and a skipped entry on the path shows as a miss of the SDF
agreement. The models are
copied with their timescale precision set to 1 fs, because ``vvp`` rounds
every annotated delay to its module's precision (1 ps in ``cells/``). The
simulated delay must then equal OpenSTA's within the SDF's rounding, which is
half of 1 fs on each arc of the path plus the 1 fs of the simulation. The
arrival that the fresh OpenSTA session finds on the SDF it read must agree
with the written one to the same rounding. That read takes the ``COND``
entries, so it stands in for the simulation where Icarus Verilog skips them.

=====================  ======================================  ========================================
Spec row               Figure                                  Limit
=====================  ======================================  ========================================
``paths``              worst \|OpenSTA - direct\| / direct     10 %
``sdf_annotation``     worst \|SDF simulation - OpenSTA\|      1, in units of the SDF's rounding
``sdf_read_back``      worst \|SDF read back - OpenSTA\|       1, in units of the SDF's rounding
=====================  ======================================  ========================================

``paths`` is an accuracy gate. ``sdf_annotation`` misses on path_fanout and
stands on ``signoff/pending`` as a ``tool:`` row, because Icarus Verilog
cannot apply the ``COND`` entries that the path needs.

The bench fails, and prints no figure, when a tool is missing or exits with an
error, a report section, a figure or a measurement is missing or cannot be
read, or a simulated output does not switch exactly once to the level of the
path's logic.

The figures below come from ``signoff sim signoff/elkin.toml paths`` at commit
720fa99 on 2026-12-21, on the library that ``elkin lib`` wrote at that commit
from the characterisation of commit 228a17b. The error is OpenSTA's delay less
the direct one, over the direct.

.. list-table::
   :header-rows: 1

   * - Path
     - Slew (ns)
     - din
     - OpenSTA (ps)
     - SDF simulation (ps)
     - Direct (ps)
     - Error
   * - path_fanout
     - 0.01
     - rise
     - 168.262
     - 510.166
     - 171.053
     - -1.63 %
   * - path_fanout
     - 0.01
     - fall
     - 201.410
     - 402.523
     - 205.404
     - -1.94 %
   * - path_fanout
     - 0.35
     - rise
     - 238.700
     - 556.809
     - 232.144
     - +2.82 %
   * - path_fanout
     - 0.35
     - fall
     - 327.756
     - 510.294
     - 325.520
     - +0.69 %
   * - path_inv_nor
     - 0.01
     - rise
     - 212.411
     - 212.411
     - 215.350
     - -1.37 %
   * - path_inv_nor
     - 0.01
     - fall
     - 177.697
     - 177.697
     - 175.428
     - +1.29 %
   * - path_inv_nor
     - 0.35
     - rise
     - 305.864
     - 305.863
     - 298.185
     - +2.58 %
   * - path_inv_nor
     - 0.35
     - fall
     - 311.517
     - 311.517
     - 298.623
     - +4.32 %
   * - path_nand_b
     - 0.01
     - rise
     - 308.202
     - 308.202
     - 312.388
     - -1.34 %
   * - path_nand_b
     - 0.01
     - fall
     - 354.697
     - 354.697
     - 360.284
     - -1.55 %
   * - path_nand_b
     - 0.35
     - rise
     - 389.585
     - 389.585
     - 384.249
     - +1.39 %
   * - path_nand_b
     - 0.35
     - fall
     - 520.297
     - 520.298
     - 515.479
     - +0.94 %
   * - path_nand_c
     - 0.01
     - rise
     - 280.128
     - 280.128
     - 290.653
     - -3.62 %
   * - path_nand_c
     - 0.01
     - fall
     - 312.027
     - 312.026
     - 308.867
     - +1.02 %
   * - path_nand_c
     - 0.35
     - rise
     - 341.005
     - 341.006
     - 347.413
     - -1.84 %
   * - path_nand_c
     - 0.35
     - fall
     - 473.565
     - 473.565
     - 462.989
     - +2.28 %

The worst error is +4.32 %, on path_inv_nor at 0.35 ns with din falling. On
the other three paths the SDF simulation agrees with OpenSTA to within 0.3 of
the SDF's rounding, and on all four OpenSTA's read of its own SDF does (at
most 0.30). path_fanout runs at its tied states. At 0.01 ns with din rising
its stages take 25.2, 42.0 and 101.0 ps in OpenSTA and 21.7, 48.7 and 100.7 ps
direct. Before the library held a group per side state, OpenSTA timed the
same path at 234.50 ps (+37.1 %), because mux2_x1 S was read at the slowest
state, (A0, A1) = (1, 0), at 148.2 ps (design review T2).

Engine cost
-----------

Every ngspice session loads the kit's models once, which takes 3 to 8 s of
CPU depending on the day, so a session runs many points. A characterisation
session holds one cell and any mix of its arcs: the measured pin, the levels
of the side inputs, the edge, the slew and the load are parameters of each
point, set with ``alterparam`` before its transient. The missing points of one
pass of one cell are split into as many sessions as there are workers while
each keeps at least 200 transients, and the first grid session of a cell
starts with the static current of every input state. The six cells are
refined side by side, and ``elkin all`` characterises them in the background
while ``elkin effort``, ``stage`` and ``ring`` run, whose sessions take the
next free worker first. The device sweeps take three lengths a session. Note
that the split follows ``--jobs``, so a cache filled with one ``--jobs`` value
serves a rerun with the same value.

The cache key replaces the project root by a fixed token and hashes every
included file by its content and its root-relative name, so a copy of the
project in another folder finds the same entries. ``--cache-only`` takes every
simulation from the cache and stops on the first deck that is not there,
naming it.

Counts
~~~~~~

Seconds on these machines vary by more than half from day to day. The same
8,500 transients took 1,854 s of CPU in the ``.ci/run`` of commit 228a17b,
3,053 s in that of commit 1f1a5db and 1,247 s in that of commit 5824311, which
runs the same decks. The cost of a run is therefore given in ngspice's own
counts, which do not change with the machine: Newton iterations and accepted
and rejected time points. The engine adds a reading (``rusage totiter
traniter accept rejected``) before every ``reset`` and at the end of each
control block, and books each reading, less the previous one of the same
circuit, to the point that was current when the circuit began. A ``reset``
zeroes ngspice's counts, and an ``op`` or ``dc`` gives iterations with no time
points. The cache keeps the counts with the figures, and ``elkin all`` sums the
sessions it simulated by kind of work and writes them to
``build/sky130/tt/counts.json``.

The table gives the main job by kind before and after the step study, each
from an empty cache in a clean clone pinned to two cores at ``--jobs 2``:
before in the ``.ci/run`` of commit 5824311, which steps as commit 1f1a5db
did, and after in the ``.ci/run`` of commit 22a56ad, both on 2026-12-21. The
device sweeps, fanout sweeps and rings did not change.

=======  ======  =================  ===================  ===============  ==================
Kind     Points  Iterations before  after                Accepted before  after
=======  ======  =================  ===================  ===============  ==================
device   0       414,346            414,346              0                0
grid     3,810   30,712,444         8,218,242            12,773,841       2,275,007
pilot    4,204   12,669,891         8,742,565            4,604,804        2,457,819
hidden   480     3,161,460          535,783              1,309,155        150,860
leakage  32      387                387                  0                0
fanout   0       26,226             26,226               12,240           12,240
ring     0       420,350            420,350              140,032          140,032
all      8,526   47,405,104         18,357,899 (38.7 %)  18,840,072       5,035,958 (26.7 %)
=======  ======  =================  ===================  ===============  ==================

Beside the counts, the main job took 662 s of wall and 1,247 s of CPU before
(ngspice 1,000 s, of it model loading 141 s, in 41 sessions) and 485 s of wall
and 905 s of CPU after (ngspice 651 s, model loading 166 s, in 47 sessions).
Rejected time points rose from 5,691 to 1,069,404, because a small ``trtol``
rejects steps where a cap would have kept them short; their Newton iterations
are in the table. Model loading is now 18.3 % of the CPU, above the 15 % that
sessions of at least 200 transients kept before, because each transient
costs less.

The slow-tail readings (Slow tails) run 216 arc points (six for each of the
36 arcs) and 144 hidden points on to twice their window, and the report point
of each of the 84 vectors on to 100 ns, in the transients that measure them.
In the ``.ci/run`` of commit f781c67 the main job took 18,362,265 Newton
iterations and 5,037,804 accepted time points in 47 sessions, 4,366
iterations and 1,846 accepted points more than the after column of the table.
Once the circuit is quiet the steps grow quickly, up to their cap at the
settled window's end time.

The ring-edge change adds the devices stage's strip and body session, the
fanout sweeps of mux2_x1 and three more direct rings. In the ``.ci/run`` of
commit 3f1cc89 the main job took 18,845,604 Newton iterations and 5,196,188
accepted time points in 54 sessions, 483,339 iterations more than that of
commit f781c67 (420,129 in the rings, 40,238 in the fanout sweeps and 22,972
in the devices stage). Its CPU rose from 953 to 1,904 s and its wall time
from 499 to 1,040 s, because the stage solves run in Python: ``elkin
effort`` took 455 s of wall time (129 s of it the fanout sweeps, the rest
mux2_x1's solved g and p), ``elkin stage`` 104 s and ``elkin ring`` 326 s.

Step study
~~~~~~~~~~

Each arc transient is stepped by ngspice's truncation-error control alone, at
``trtol`` = 0.03 with no cap on the step. ``python -m elkin.stepstudy`` chose
that setting. It runs a fixed sample of 94 full points and 78 points read for
delay and slew only, over the six cells: for each output edge one arc at the
four corners and the middle of the starting grid, every pin at the middle,
the first rising and falling hidden vectors at the fastest and slowest slew,
and mux2_x1's data edges at 180 ps and 0.5 fF, where the output inverter
gives a 16 ps edge behind a slow ramp. The reference steps at 0.25 ps or less.
A setting passes when no figure moves from the reference by more than 0.1 of
its bound: max(5 %, 2 ps) for delay and slew, max(5 %, 0.5 fJ) for internal
and hidden energy and 1 % for pin capacitance and static current. Of the
passing settings, the one with the fewest accepted time points is chosen, for
full points and for timing points alike. The study of 2026-12-21, at the code
of commit 22a56ad, gave these figures. It read every deck from the cache of
the day's earlier study runs of the same decks, so it gives no seconds.
Accepted and rejected points and iterations are summed over the sample, and
the worst share is the largest over every figure. The first row of each kind
is the setting of commit 1f1a5db, measured with the charge integrators.

=========  =======================================  =========  ==========  ========  ====================  ======
Kind       Setting                                  Accepted   Iterations  Rejected  Worst share of bound  Passes
=========  =======================================  =========  ==========  ========  ====================  ======
full       trtol 7, cap 3 ps, ramp/10               449,119    1,063,260   125       0.198 (slew)          no
full       trtol 1, cap 10 ps, ramp/10              231,111    549,419     1,446     0.583 (slew)          no
full       trtol 0.1, cap 10 ps, ramp/10            239,120    581,880     4,728     0.180 (slew)          no
full       trtol 0.05, ramp/10                      171,113    442,154     9,901     0.127 (energy)        no
full       trtol 0.02, ramp/10                      183,011    476,554     10,432    0.075 (energy)        yes
full       trtol 0.02, cap 30 ps, ramp/10           199,689    510,089     9,254     0.072 (energy)        yes
full       trtol 0.01, ramp/10                      194,627    507,274     9,794     0.048 (energy)        yes
full       trtol 0.02, no cap                       58,101     201,328     10,994    0.076 (energy)        yes
full       trtol 0.01, no cap                       71,348     236,476     10,413    0.049 (energy)        yes
full       trtol 0.03, no cap                       51,526     182,531     10,820    0.095 (energy)        yes
full       trtol 0.04, no cap                       47,444     171,192     10,766    0.115 (energy)        no
full       trtol 0.05, no cap                       44,453     162,307     10,514    0.131 (energy)        no
full       trtol 1, no cap                          19,137     79,565      5,660     0.774 (energy)        no
timing     trtol 7, cap 3 ps, 0.05 R C, ramp/10     151,195    401,619     124       0.198 (slew)          no
timing     trtol 1, cap 10 ps, 0.05 R C, ramp/10    100,401    265,483     1,381     0.583 (slew)          no
timing     trtol 0.05, ramp/10                      99,427     288,486     9,109     0.128 (slew)          no
timing     trtol 0.02, ramp/10                      110,135    319,593     9,617     0.068 (slew)          yes
timing     trtol 0.02, cap 3 ps, 0.05 R C, ramp/10  166,673    459,265     4,937     0.063 (slew)          yes
timing     trtol 0.01, ramp/10                      120,601    346,944     8,907     0.046 (slew)          yes
timing     trtol 0.02, no cap                       51,444     179,884     10,143    0.068 (slew)          yes
timing     trtol 0.01, no cap                       63,302     211,142     9,499     0.046 (slew)          yes
timing     trtol 0.03, no cap                       45,613     163,493     10,074    0.078 (slew)          yes
timing     trtol 0.04, no cap                       41,873     153,033     10,012    0.101 (slew)          no
timing     trtol 0.05, no cap                       39,230     144,897     9,701     0.128 (slew)          no
reference  trtol 7, cap 0.25 ps                     4,653,494  10,447,628  0
=========  =======================================  =========  ==========  ========  ====================  ======

A small ``trtol`` keeps the step short on the edges, where the measured
crossings and charges are, and lets it grow over a settled window, where a cap
spends most of its points. A cap with the default ``trtol`` of 7 reads the
crossings of a fast output edge off a few long steps, so a 10 ps cap misread
mux2_x1's output edge behind a slow ramp by 0.58 of the slew bound. The step
of a timing point is held by the same rule, so a pilot midpoint now costs
about as many Newton iterations as a grid point (see the table above), and it
counts as one transient when a pass is split into sessions. The refinement
still simulates every midpoint, because a midpoint left out would have to be
bounded by one that is simulated, and no such bound holds between the
interpolation errors of neighbouring midpoints without a model of the table's
curvature.

Budget
~~~~~~

The main job on the six team cells must take at most 40 % of the Newton
iterations and of the accepted time points of commit 1f1a5db's main job,
counted at commit 5824311 (47,405,104 iterations and 18,840,072 accepted
points). The main job of the ``.ci/run`` of commit 22a56ad took 18,357,899
iterations (38.7 %) and 5,035,958 accepted points (26.7 %), so the budget is
met.

A budget sample holds the step rows to that figure in ``tests/test_step.py``:
inv_x1 and mux2_x1 at the slowest slew with the least and the greatest load,
one hidden vector of mux2_x1, and the 233 first-pass midpoints of inv_x1's
pilot arc for the rising output. Under the configured rows it takes 390,118
Newton iterations, the figure in ``[step]`` of ``config/sky130.toml``, and with
a 3 ps cap put back on its full points alone it takes 544,066, which fails
the test.

CI projection
~~~~~~~~~~~~~

Every process that ``.ci/run`` starts and that simulates leaves its counts,
its sessions and its CPU in ``build/counts/``, named by the step it ran in
(main, tests, signoff). ``python -m elkin.checks.projection`` then projects
the run's minutes on two cores as (iterations x 57.19 us + sessions x
8.341 s) / 2 + 2.77 min, and fails past 55 minutes or when any step left no
ledger. The constants come from the slowest ``.ci/run`` on record, that of
commit 1f1a5db (2,485 s on two cores, whose main job took 3,053 s of CPU with
342 s of model loading over 41 sessions), whose iterations were counted
again in the ``.ci/run`` of commit 5824311 on 2026-12-21 (47,405,104 in the
main job, 2,724,920 in the tests and 5,590,290 in the benches under
``signoff``, over 174 sessions). The CPU of ``elkin``'s own Python in the main
job is folded into the iteration constant, and the overhead is the rest of
that run's time. ``signoff``'s own simulations of the arcs and logic checks
are not counted, so they sit in the overhead.

=====================  ==========  ========  =========  =============  =========
``.ci/run`` of commit  Iterations  Sessions  Projected  Measured       Date
=====================  ==========  ========  =========  =============  =========
5824311                55,720,314  174       41.4 min   1,036 s        2026-12-21
22a56ad                26,844,561  197       29.3 min   905 s          2026-12-21
f781c67                28,337,885  192       29.6 min   964 s          2026-12-21
3f1cc89                28,813,076  204       30.7 min   2,442 s        2026-12-22
=====================  ==========  ========  =========  =============  =========

The projection of commit 5824311 is the slow run's own time, because its
counts set the constants. Every run was measured in a clean clone pinned to
two cores with an empty HOME, the first two on a fast day.

The run of commit 3f1cc89 took 10 minutes longer than its projection. The
projection counts ngspice alone and folds Python into the iteration constant,
which held while the main job's Python was small. That commit added stage
solves in Python (the main job's effort and rings, and the six stage benches
under ``signoff``, which took 13 to 219 s of wall time each in ``signoff
sim`` runs of the working tree), so the projection no
longer bounds the run from above. The run itself stayed within the 60
minutes of CI.

Each step of ``elkin all`` stamps its outputs with a digest of its inputs, the
configuration, the package's code and deck templates and ngspice's version
line (``inputs.json`` beside
them, ``CELL.inputs.json`` for a characterised cell). A rerun whose stamp still
matches, and whose outputs are as that run left them, keeps the step, and any
change runs it again, from the simulation cache. From a full cache, ``elkin
all --jobs 2`` took 2.3 to 2.5 s on two cores over three reruns in the clone
of commit 44fc0fa.
