Predictions of the tool against ngspice
=======================================

The sizing tool is only worth using if its numbers hold in simulation, so ``make predict-check``
has the tool size twelve cells, predicts what each will do, and simulates them with the kit models.
Every cell is sized at tt and 27 C from data/g5v0d10v5.csv (the SCM devices from the source-sweep
rows with their factor k on phit, the others from the gate-sweep rows, as Device parameters from the
kit's models chooses) for a core current of 5 nA and an output gain of 2. The nine simple cells are
``nutbias size --topology simple --k K --if1 L`` for K = 2, 4 and 8 and L = 3, 10 and 30. The three
symmetric cells are ``nutbias size --topology symmetric --alpha 3 --if7 1 --if1 L`` for the same
levels. The mirrors sit at a level of 0.33 and MN3 and MN4 at 0.1 (the tool's defaults). The
symmetric cells keep alpha = 3 and i_f7 = 1 at every level, which an earlier sizer needed at
i_f1 = 3. Every cell is landed on its 10 nA request by the running-point model at tt27 (First sizing
of the symmetric reference, section Landing on the request), and the check holds that landing as the
figure ``landing``: the predicted output at tt27 against 10 nA, a miss past 2 %, listed as
``predict:CELL@tt27:landing``. The twelve cells are sized in parallel, one worker process to a core.

Each design file goes to build/predict/, and xschem writes its netlist with the project's generator
(nutbias.schematic and nutbias.netlist). The command bench ``predict`` of signoff/nutbias.toml
(nutbias/predictbench.py) simulates them under signoff's corner header, three ngspice runs at a time,
at the places of the next section. The check then compares, prints the whole table with the misses
of each place first, and writes it to build/predict/table.txt.

How each figure is found
------------------------

The check runs at four places: tt27 (tt, 27 C) with all twelve cells, the drawn cell and the mirror
cases, and ss-40, sf-40 (ss and sf at -40 C) and ff85 (ff at 85 C) with simple_k2_if10,
simple_k4_if30, simple_k8_if3 and the three symmetric cells. The cells are sized once, at tt27. At
each place the prediction takes that place's rows of data/g5v0d10v5.csv, data/g5v0d10v5_levels.csv,
data/g5v0d10v5_stack_current.csv, data/g5v0d10v5_drain.csv and data/g5v0d10v5_stack.csv and phit at
its temperature, and the simulation runs under that place's corner header. build/predict/cells.txt gives each cell its places, and the bench runs the cells of
the place that signoff names in SIGNOFF_CORNER and SIGNOFF_TEMP once it has found that corner and
temperature in its header. One ``signoff sim`` call covers the places of each temperature. The check
fails a run whose header sets another place and a cell whose ngspice temperature is not its
place's. ``python -m nutbias.predict check --places tt27`` (``make predict-check-tt``) runs tt27
alone and judges only its rows. The table gives the rows of each place, then the points, misses,
median absolute error and worst error of each figure at each place. A miss stands in signoff/pending
as ``predict:CELL@PLACE:FIGURE``, such as ``predict:symmetric_if10@sf-40:slope``, and a key without
a place fails to parse.

=========== ================================================= =================================================
Figure      Predicted                                         Simulated
=========== ================================================= =================================================
current     output of the loop at 3.3 V with the drain        operating point at 3.3 V, load at 1.0 V
            offsets of that supply (nA), below
vddmin      ``nutbias.budget.vdd_min`` of the loop's running  the knee: the lowest supply from which every
            point, the highest stack from vdd to vss          point up to 3.6 V lies within 10 % of the straight
                                                              line fitted between 2.2 and 3.6 V (DC sweep from
                                                              3.6 V down to 0.6 V in 10 mV steps)
sens13      (13), ``scm.sensitivity`` at the loop's i_f1 and  -d ln I / dV of a 1 mV source in series with the
            alpha, divided by MN1's factor on phit as read    source of MN3, from two operating points
            at its level (%/mV)
sensloop    whole loop: -n3 d ln I / dVT of MN3, from two     as for sens13
            loop solutions 0.1 mV either side
line        the loop solved at 2.2, 3.3 and 3.6 V             100 abs(I(3.6) - I(2.2)) / (1.4 I(3.3)) from the
                                                              sweep, as tb/line.spice defines it
slope       the loop solved at 2.15, 2.2 and 2.25 V           100 abs(I(2.25) - I(2.15)) / (0.1 I(2.2)) from the
                                                              sweep, as tb/lowvdd.spice defines it at 2.2 V
=========== ================================================= =================================================

The VDDmin prediction is the sum of the ACM voltages along each branch at the loop's running point,
the branch form (12.a), as ``nutbias.budget.vdd_min`` takes it. The first-order (12.b) of
``nutbias.topology.vdd_min``, max(abs(VT0P), VT0N) plus 200 mV, gives 1.299 V for every cell and is
not judged. The knee search fails when a point inside 2.2 to 3.6 V is itself more than 10 % off the
line, or when the current stays within the band down to the sweep's lowest supply.

The source of MN3 lifted by 1 mV lowers X, the SCM's voltage, by 1 mV, hence the minus sign. In the
loop a threshold shift of MN3 moves its pinch-off voltage by dVT/n, so a 1 mV shift of the source is
a threshold shift of n3 mV, with n3 the slope factor of the row that MN3 is read at.

The model
---------

The loop of ``nutbias.loop`` solves the cell with each device read at its own inversion level from
data/g5v0d10v5_levels.csv (Device parameters from the kit's models, section Parameters against the
inversion level). The mirrors take the gate rows, and every nfet of the core takes the source rows,
because their currents follow their sources. Each nfet of the core shares its gate with a partner
whose source sits elsewhere (MN1 and MN2, MN7 and MN8, MN3 and MN4), so the channel under that gate
spans the levels between the two sources, and each is read at the geometric middle of that span:
SCM1 at sqrt(i_f1 i_r1), and the pair between MN3's level at X and MN4's at Y. The mirrors take MP1's
level. A first solution with the main table's rows gives every level, each device is read again there,
and the loop is solved again until no level moves by more than 1e-5 from one pass to the next. Once a
pass fails to halve the move of the pass before, the rest take half steps in ln(level), because the
stack current share below can turn full steps into a cycle (simple_k2_if3 at tt27 swung by 27 % from
pass to pass with the share read on straight lines, in a run of the predictions against the table of
the CI run of d192cc4, not committed). A loop that does not settle in 40 passes fails.

The factor on phit of a source row changes with the level (for n8l20 at tt and 27 C, 1.43 at level
0.03 and 1.33 at level 1), and at a fixed level it does not move with the source voltage (1.443 at
VS = 0 and 1.444 at 50 mV for n8l20 at level 0.03, an exploratory sweep). Along one channel VP - VS
is therefore phit times the integral of f(i) dF(i) over the channel's levels, with f from the
segment's source rows at each level (``nutbias.loop._Channel``). The integral is tied to the row that
the device was read at, where VP - VS = f phit F(i) as the row's fit gives it together with the row's
I_S. A factor read at one level for a whole span gives nearly the right voltage across it but not its
change with the current, which sets the sensitivities, and an integral tied anywhere else moves the
current that the row holds. Tied at i = 3, as in the CI run of d192cc4, it put one n8l20 at VG =
0.68 V and VS = 0 (level 0.1) at 7.68 nA, where the kit gives 8.84 nA and the row's own fit 8.91 nA
(plain ngspice runs with signoff's start-up file, not committed).

A stack of N segments does not carry 1/N of one segment's current at the same gate voltage. At tt
and 27 C twenty n1l20 carry 1.18 times 1/N of it at level 0.03 and 0.84 times at level 10, and two
n8l20 1.05 and 0.90. Except for the shortest segments, every stack of the table carries more in
weak inversion and less in moderate inversion (Device parameters from the kit's models, section
Current of a stack). Every stacked nfet of the core therefore takes the share of data/g5v0d10v5_stack_current.csv for its segment and series count,
read on a natural cubic spline in ln of one segment's current. Its effective level, the share times
the level, stands where a single segment's level stood, so its current is its specific current times
the difference of its forward and reverse effective levels, and a triode stack keeps one share at
each end. A running point whose segment current lies outside the table fails. The mirrors are left
as they were: MP1 to MP4 are equal stacks at one level, so their shares cancel in the mirror ratios,
and MPO differs from them in parallel units only.

The share matters most where the two devices of an SCM are different stacks. In symmetric_if10 MN7
is eight n1l2 segments and MN8 one 3.61/20 segment. At the currents of the kit's running point at
tt27 (4.85 nA in each branch) the model of the CI run of d192cc4 put VX at 73.7 mV and VY at 75.5 mV,
and the present one puts them at 80.6 and 80.2 mV, where SCM1 and SCM2 alone in the kit give 80.4
and 79.0 mV (plain ngspice runs of each SCM fed by ideal current sources, with signoff's start-up file
and tt27 header, not committed). At a fixed ratio of currents VY also rises with the current, by 7.3
mV per e-fold in those runs, 6.5 mV in the present model and -0.3 mV in the earlier one. That rise sets how strongly the loop
answers a change of MN4's current, the path through which MP2's drain voltage reaches the output.

The two devices of an SCM stand at their own pinch-off voltages. At the shared gate VP1 - VP2
follows from the VT0 and n of their rows, and each follows its source with its own factor on phit.
This matters where the two devices are of different segments. In symmetric_if10 MN7 and MN8 differ
in VT0 by 29 mV at sf and -40 C, where one pinch-off voltage for both predicted 7.4 nA against 2.45
nA simulated.

Drain voltages enter the loop as threshold offsets. A mirror whose drain sits further from vdd than
the diode MP1's has its threshold lowered by its DIBL, integrated along its VSD from MP1's VSG to its
own, and MN3 likewise against MN4 (from VGS4 to vdd - VSG1 - VX). The output mirror adds its gds/ID
from VSG1 to its VSD at the 1.0 V load. DIBL and gds/ID come from data/g5v0d10v5_drain.csv at each
device's level and VDS, interpolated in VDS and in ln(level), and a stack takes the share of one
segment's value that data/g5v0d10v5_stack.csv gives for its series count, level and VDS. The offsets
move the node voltages that they are taken at, so the loop is solved three times with them. Line
regulation and the slope at 2.2 V come from the same loop solved at each supply of the benches. The
start-up device MS1, whose drain sits on vbp, is not in the loop, and its leakage is left out.

A loop that has its running point at 3.3 V can still lose it at another supply or with MN3's
threshold stepped for the loop sensitivity. Such a figure is printed as having no prediction and
counts as a miss, and the cell's other figures stand.

Each pass searches the running point near the last one. The residual of the loop (VX - VY less the
voltage that MN3 and MN4 ask for) is evaluated on the 41 points from 1/1.5 to 1.5 times the last core
current in one array operation, and its one sign change is refined with scipy's brentq, which is
handed the two grid values that bracket it. The settled loop is searched again over 701 points from a
tenth to ten times its current. The search skips the range check of each lookup. A level past a
channel's grid gives NaN, and then the checked residual runs again and raises what it raises. A
channel's integral is taken on a window of 481 grid points, 2.2 decades either side of the level it
was read at, and on the whole grid only when a lookup leaves the window. The loop read within 1.6
decades of that level in the check's cells (a probe of this step on the working tree, not committed). The channels of one pass are built together, and the
share splines of the stacks are evaluated together as scipy evaluates one. A stack whose ln share
could fall by 0.9 or more for each unit rise of ln current anywhere in its table takes the whole grid,
so that its effective level is checked to rise at every point. The bound is taken on each span of the
spline from its least slope over its least share. The loop without offsets is solved once for every
supply, and the drain integrals run over arrays of VDS.

The passes are the same as before, so the figures move by rounding only. Every predicted figure of the
check repeats to its five printed digits the predictions of 9450d94, and every point of the check lands
on the same design file (tests/test_same_answers.py, with the cells and predictions of that commit in
tests/cases/check_cells). A search that takes another path does not repeat them, because settling the levels to 1e-5 leaves the
difference figures uncertain in their fourth and fifth digits. Settling to 1e-9 instead moves the fifth
digit of 19 of the 239 figures (the line regulation of symmetric_if30 at tt27 by 7.5e-5 of itself).
Starting each drain pass from the last solution, with the same settling and without the wide search of
the settled loop, takes 31 passes instead of 44 for the drawn cell's current and 25 ms instead of 39
ms, and 135 ms instead of 245 ms for every figure, but it moves 27 figures, the slope at 2.2 V of
symmetric_if10 at tt27 from 5.044 to 5.048 %/V (probes of this step on the working tree, pinned to one
core, not committed).

Where the line regulation goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To find which drain terms the model missed, each drain that follows the supply was held in ngspice at
its VDS of the 3.3 V point, with a voltage-controlled source between the device's top segment and its
net, and the line regulation and slope were simulated with all of them held and with all but one held
(plain ngspice runs with signoff's start-up file and corner headers, not committed). With all six
held both figures are zero, so these drains carry the whole of them. The tool's figures come from the
loop with only that device's offset kept, with the tables of commit 8e7f7e9. For symmetric_if10 (%/V of line regulation):

====== ============ ================== =================== ============ ==================
Device Drain net    Kit, tt27          Tool, tt27          Kit, ff85    Tool, ff85
====== ============ ================== =================== ============ ==================
MP2    vbn          2.81               2.77                3.42         3.41
MN3    vbp          0.89               0.75                1.13         0.98
MPO    iout         1.07               1.08                0.99         0.97
MP4    g2           0.60               0.63                0.71         0.73
MP3    g1           0.05               0.07                0.25         0.23
MS1    vbp          0.07               not in the loop     0.15         not in the loop
All                 4.28               4.04                5.16         4.74
====== ============ ================== =================== ============ ==================

The kit's figures of single devices add up to more than the whole because MP4's term has the
opposite sign. The model of the CI run of d192cc4 gave MP2 2.00 %/V and MN3 0.61 %/V at tt27, and
answered a 1 % rise of MN4's current (a 48.5 pA source into vbn) with 1.8 % more output, where the kit
gives 2.6 % (a plain ngspice run of the cell, not committed) and the present model 2.7 %. The DIBL of
MN3's stack in the table agrees with a direct sweep of the stack at its own VS (0.51 against 0.48
mV/V at VDS = 0.7 V, 0.24 against 0.26 at 1.5 V, a plain ngspice sweep, not committed), so the rest
of MN3's term lies in the loop's answer rather than in the drain data.

Results
-------

A point more than 25 % from simulation is a miss. data/predict_places.txt is build/predict/table.txt
of ``python -m nutbias.predict check --out data/predict_places.txt`` run on six cores with the landing
sizer at 6a42eb1 plus the pending rows of this table (6 min 30 s, PASS); the CI run named under Run
time repeats it. It lists every point with both values. The median of the absolute relative error
and the worst relative error of each figure at each place, with the four mirror cases counted under
current at tt27 and a figure without a prediction or a simulated value counted as the largest error:

======= ========= ====== ====== ======= ========================================
Place   Figure    Points Misses Median  Worst
======= ========= ====== ====== ======= ========================================
tt27    current   16     0      3.7 %   +23.5 % (symmetric_if3)
tt27    vddmin    12     0      3.5 %   +9.5 % (simple_k8_if30)
tt27    sens13    12     1      12.7 %  -31.1 % (symmetric_if3)
tt27    sensloop  12     0      2.4 %   -5.4 % (symmetric_if10)
tt27    line      3      0      3.0 %   -3.8 % (symmetric_if10)
tt27    slope     3      0      2.8 %   -3.0 % (symmetric_if30)
tt27    landing   12     0      0.1 %   -0.4 % (symmetric_if30)
ss-40   current   6      1      2.5 %   +27.9 % (symmetric_if3)
ss-40   vddmin    6      1      2.8 %   -28.6 % (symmetric_if10)
ss-40   sens13    6      1      16.7 %  -34.2 % (symmetric_if3)
ss-40   sensloop  6      0      2.3 %   +6.1 % (symmetric_if3)
ss-40   line      3      0      2.5 %   +7.9 % (symmetric_if3)
ss-40   slope     3      0      2.8 %   +3.6 % (symmetric_if3)
sf-40   current   6      1      2.4 %   +26.9 % (symmetric_if3)
sf-40   vddmin    6      1      4.2 %   -28.3 % (symmetric_if10)
sf-40   sens13    6      1      16.9 %  -32.1 % (symmetric_if3)
sf-40   sensloop  6      0      3.1 %   +5.0 % (symmetric_if3)
sf-40   line      3      0      2.7 %   +6.2 % (symmetric_if3)
sf-40   slope     3      0      0.9 %   -2.6 % (symmetric_if10)
ff85    current   6      0      8.4 %   -20.4 % (simple_k8_if3)
ff85    vddmin    6      2      10.3 %  no simulated knee (simple_k2_if10)
ff85    sens13    6      1      4.4 %   -31.8 % (symmetric_if3)
ff85    sensloop  6      1      3.2 %   +29.7 % (simple_k8_if3)
ff85    line      3      0      2.1 %   +4.5 % (symmetric_if3)
ff85    slope     3      0      2.7 %   +3.3 % (symmetric_if3)
======= ========= ====== ====== ======= ========================================

Of the 160 points, 11 miss, and each stands in signoff/pending as a row ``predict:CELL@PLACE:FIGURE``
with both values. Before the landing the same model missed 9 of 148 (the sizer of 9b37724, whose
cells ran at 0.87 to 3.8 times their request), 10 with the sizer before whole units (the CI run of
8e6d50a), 22 with the model of the CI run of d192cc4 and 88 with the model of the first check.

Landing
~~~~~~~

Every cell lands within 0.4 % of its request in the model, and ngspice puts the simple cells 0.2 %
below to 8.1 % above it and the symmetric cells 3.2 to 19.1 % below it:

================ ========= ========= ========= ========= =========
Cell             Asked     Predicted Simulated Landing   Simulated
                 (nA)      (nA)      (nA)      error     error
================ ========= ========= ========= ========= =========
simple_k2_if3    10        10.00     10.11     +0.04 %   +1.12 %
simple_k2_if10   10        9.991     10.25     -0.09 %   +2.48 %
simple_k2_if30   10        10.00     9.985     +0.01 %   -0.15 %
simple_k4_if3    10        10.00     10.32     +0.01 %   +3.23 %
simple_k4_if10   10        9.979     10.64     -0.21 %   +6.35 %
simple_k4_if30   10        10.01     10.48     +0.14 %   +4.85 %
simple_k8_if3    10        10.02     10.81     +0.24 %   +8.11 %
simple_k8_if10   10        9.979     10.28     -0.21 %   +2.85 %
simple_k8_if30   10        10.02     10.71     +0.18 %   +7.11 %
symmetric_if3    10        9.990     8.089     -0.10 %   -19.11 %
symmetric_if10   10        9.987     9.012     -0.13 %   -9.88 %
symmetric_if30   10        9.960     9.680     -0.40 %   -3.20 %
================ ========= ========= ========= ========= =========

In the running points of data/predict_places.txt the simple cells at i_f1 = 3 land at a running
i_f1 of 5.3 to 5.9. Nearer to 3 the model puts MN3
under the level table's 0.003 for the candidate ratios it tries, so the tool takes the nearest that
it can solve and prints both levels. The symmetric cells run at i_f1 = 3.17, 9.85 and 30.7, and the
simple cells asked for 10 and 30 at 10.2 to 12.3 and 30.6 to 30.8.

Misses
~~~~~~

Six of the eleven misses are symmetric_if3, the symmetric cell at i_f1 = 3. Its loop runs close to
the weak-inversion limit alpha1 < alpha2, and its sensitivity to MN3 is 12 to 17 %/mV in simulation,
so a millivolt of VX - VY moves its current by tens of percent. Landed, its current reads 18 to 28 %
high (it read 44 to 58 % high when it ran at 17.5 nA) and its (13) 31 to 34 % low. The sizer warns
when it lands a symmetric cell below i_f1 = 5.5.

The VDDmin of symmetric_if10 misses at ss-40 and sf-40: the knee lies at 1.78 and 1.83 V against 1.27
and 1.31 V predicted. The landed cell draws SCM2 as four and nine stacks of seven n1l10 segments and
SCM1 as seven 1.21 um by 20 um segments, and a trial with an earlier sizer already showed that long
stacks cost headroom when cold, which the model's one saturation voltage per device does not see.

Two simple cells have no simulated knee at ff85. simple_k2_if10 runs at 9.7 nA along its sweep but
at 16.62 nA at 3.07 V. The bench's deck rerun as an operating point at 3.07 V with signoff's ngspice
start-up file (``ngspice -b`` outside signoff sim, not committed) finds the same 16.62 nA with the
start-up node su at 0.33 V, so the copied start-up branch holds a second operating point there.
simple_k8_if3 jumps to 11.35 nA at 2.24 V. The sweep then leaves its own line and the knee is
undecided, which the check counts as a miss with its reason. The start-up branch of a tool-sized
cell is written under the open row design:sbcs_simple. The sensloop of simple_k8_if3 at ff85, 29.7 % high, is the
eleventh. The descriptions of symmetric_if10 in The model above are of a cell of an earlier sizer.

How the reading was chosen
~~~~~~~~~~~~~~~~~~~~~~~~~~

The present model came out of a comparison on the cells that the check judges, so it is not an
independent test of them. The rows, the stack shares and the drain terms come from the kit sweeps
alone, and no parameter was fitted to a cell. The steps were taken in this order, each judged with
the check's own simulated values (``python -m nutbias.predict`` on the table of the CI run of d192cc4,
not committed):

====================================================================== ======
Reading                                                                Misses
====================================================================== ======
Model of the CI run of d192cc4 (integral of f tied at i = 3)           22
Each end of a channel read at its own level with that row's I_S and f  44
Integral tied at the row the device was read at                        24
Stack current share, straight lines between the table's levels         20
Share and the integral tied at the read row                            13
The same with the share on a natural cubic spline                      13
Also a figure that loses its running point fails alone (present model) 10
====================================================================== ======

Reading each end at its own level failed because I_S and f of neighbouring rows trade against each
other in the fits (n1l10 at tt and 27 C has I_SH of 221, 174 and 182 nA at levels 0.01, 0.03 and
0.1), which puts false slopes into the sensitivities. Straight lines between the share's half-decade
levels left a kink at the share's minimum, and simple_k2_if3, whose SCM1 has alpha = 1.36 with both
ends near that minimum, read its loop sensitivity 90 % high. The spline was chosen on kit sweeps, not
on the cells: against gate sweeps of 10 mV steps of six stacks (n1l2 in 9 and 21, n1l20 in 9 and 25,
n1l10 in 13, n8l20 in 2) at tt27, ss-40 and ff85 it kept the share within 0.2 % and its slope within
0.005 per e-fold of current, where straight lines left up to 1.1 % and 0.03 and a monotone cubic 0.96
% and 0.027 (stacks of 25 are 1.3 to 1.5 % off with any of them, from the interpolation between the
counts 20 and 50).

The mirror case
---------------

For the present design/sbcs_symmetric.toml the check doubles MP1, MP2, MP3 or MP4 (twice its
parallel units) in a copy of the design file, predicts the output with the loop of the model above,
and simulates the copy. The drawn cell itself is simulated from the netlist that signoff hands the
bench, and predicted at 12.02 nA against 12.27 nA simulated (-2.0 %). It is printed beside the
pairs and is not judged.

============== ============== ============== ================= ================= =============
Case           Predicted (nA) Simulated (nA) Predicted ratio   Simulated ratio   Error
============== ============== ============== ================= ================= =============
MP1 doubled    2.252          2.595          0.187             0.212             -13.2 %
MP2 doubled    26.26          26.09          2.185             2.127             +0.7 %
MP3 doubled    9.771          9.893          0.813             0.807             -1.2 %
MP4 doubled    9.856          10.12          0.820             0.825             -2.6 %
============== ============== ============== ================= ================= =============

The ratio columns are against the drawn cell, and the figures are those of ``python -m
nutbias.predict check`` on the present design, a run by hand in a worktree of the change that
widened SCM2, which the clean-clone CI of cdd2b41 printed again. MP1 doubled runs at 2.6 nA. With
one unit each of MN7 and MN8 it ran at 1.4 nA (the prediction check of 3563843), and on its way to
the running point the loop read MN3 at level 0.0091, below 0.01, where the level rows stopped before
they reached down to level 0.003 (Device parameters from the kit's models; tests/test_places.py
keeps that cell). The tool sees that MP3 and MP4 doubled move the output by only about 18 %, the
reason the output current row cannot catch them.

Sensitivity against i_f1
------------------------

.. figure:: figures/predict_sensitivity_tt27.png

   (13) over k against i_f1 for alpha = 1.2, 2 and 3 (lines, k = 1.39), in the manner of Fig. 4 of
   "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology", with each cell's (13) over its own
   k at its own alpha (open) and the ngspice sensitivity (filled), both at the i_f1 of the loop's
   running point at tt27. Drawn by ``make predict-figure`` (doc/figures/predict_sensitivity.py) from
   data/predict_places.txt.

With every device read at its level the simple cells run at the i_f1 that simulation finds, and
their (13) lies on the simulated points. The landed symmetric cells follow the alpha = 3 curve at
i_f1 of 9.8 and 30.7. At i_f1 = 3.2, symmetric_if3, (13) alone reads 31 % low, while the whole loop,
which adds the movement of VY through SCM2, comes within 2 % (the run of data/predict_places.txt).

Mismatch of the output current
------------------------------

``make predict-sigma`` (``python -m nutbias.montecarlo check``) holds the tool's mismatch figure
against Monte Carlo for the three symmetric cells. They are sized as above, into build/predict/sigma/.
``nutbias.mismatch`` predicts sigma/mean of the output current at tt and -40 C with the loop of the
model above, read from the tt, -40 C rows of the level and share tables (without the drain offsets).
Each core device's sigma_VT is A_VT / sqrt(W L) with the kit's threshold coefficients, 8.2 mV um for
the nfet and 12 mV um for the pfet, and its sensitivity d ln I / dVT comes from loop solutions 0.1 mV
either side. The root sum of squares of the products is the prediction, which is the sigma of ln I to
first order.

The command bench ``predict_sigma`` (nutbias/montecarlobench.py) puts the three cells in one ngspice
deck, each with its own load at 1.0 V on one 3.3 V supply, so that a sample reads the kit once.
``signoff sim --samples 200`` runs it on the schematics at tt and -40 C for signoff's fixed seeds 1 to
200, with the kit's mismatch switch set in each sample's header. The simulated figure is the sample
sigma (with n - 1) over the mean of the 200 currents, as signoff prints it. Every sample folder from
1 to 200 must exist, be newer than the run, set tt, -40 C, the mismatch switch and its own seed, and
print each cell's current, or the target fails. A shorter run never stands in. A miss is more than
25 % off and stands in signoff/pending as ``predict:CELL@tt-40:sigma``. The target fails on an
unlisted miss and on a listed row that no longer misses, and ``make predict-check`` leaves these rows
alone. ``make test`` runs the target once, and it stays out of ``make predict-check-tt``, which the
fault below reruns.

============== ========= =========== ====== ========= ======================
Cell           Predicted 200 samples Error  Mean (nA) Largest terms
============== ========= =========== ====== ========= ======================
symmetric_if3  0.2391    0.2068      +15.7% 7.339     MP1, MP2, MN3
symmetric_if10 0.0890    0.0811      +9.7 % 8.245     MP1, MP2, MN3
symmetric_if30 0.0625    0.0624      +0.3 % 8.831     MN7, MP1, MP2
============== ========= =========== ====== ========= ======================

The table is data/predict_sigma.txt, from ``python -m nutbias.montecarlo check --out
data/predict_sigma.txt`` (two jobs, pinned to six cores, 141 s with the landing and the predictions,
at 6a42eb1). The cells are the landed ones. The extracted cells and the other corners were not run.

No cell misses. The mirrors MP1 and MP2, MN3 and the triode device of SCM2, MN7, give the largest
terms.
With 200 samples the sample sigma has a standard error of about 5 % (1/sqrt(2 x 199)), so the limit
is some five standard errors wide. The prediction is a sigma of ln I and the figure a sigma/mean,
and the two drift apart as the spread widens. symmetric_if3 also carries the current error of the
check (its loop gives 7.78 nA at tt and -40 C against a sample mean of 7.34 nA), and its
sensitivities with it, which is where its +16 % comes from.

The run of the unlanded cells of 9b37724 gave +16.4, +6.7 and +4.8 %, and an earlier run on the sizer before whole units (commit 8e6d50a, three jobs,
64 s) gave 0.2653 against 0.2727 (-2.7 %), 0.1134 against 0.1094 (+3.6 %) and 0.0563 against
0.0525 (+7.3 %) for the same three points. That table is not kept.

The tests (tests/test_montecarlo.py) hold the prediction against a hand sum of typed A_VT / sqrt(W L)
terms, the statistic of 9, 10 and 11 nA (0.1), the limit just inside and outside in both signs, an
unlisted miss and a listed row that no longer misses, the new key and garbled ones, and a run with
a sample missing, stale, run at another place or seed, or printing a garbled or missing figure, and
runs of 199 and 201 samples.

Spread over corners
-------------------

Once a cell lands on its request at tt27, what is left is how far the corners and temperatures move
it, and that spread is what a later corner search has to centre. ``make predict-spread`` (``python
-m nutbias.spread``) sizes the check's three symmetric cells as above, into build/spread/, and
predicts each one's output at 3.3 V at all fifteen points (tt, ss, ff, sf and fs at -40, 27 and 85
C) with the model above, each from its own point's rows of the five tables. It prints one row per
cell with the output at each point, the landing at tt27 against the 10 nA request, and the ratio of
the lowest and of the highest output to tt27 with where each lies. The target is not part of ``make
test``.

One landed cell is also simulated. The command bench ``predict_spread`` is the ``predict`` bench run
with ``--spread``, so it reads build/spread/cells.txt and knows only the places sf-40 and fs-40.
``signoff sim`` runs it once on the schematic at sf and fs, -40 C, and each run gives the operating
point at 3.3 V and the DC sweep of the supply from 3.6 V down in 10 mV steps. The output at 3.3 V
comes from the operating point and the output at 2.2 V from the sweep. The sweep's own point at 3.3
V must agree with the operating point within 0.1 %. The model predicts the same two supplies with
its drain terms. We simulate symmetric_if30 because in the check's committed table (section Results,
cells before landing) its current held within 5 % at all four places, while symmetric_if3 missed by
44 to 58 % at every place, so a simulation of it would measure the model's error more than the
spread. No limit is judged here and no row goes into signoff/pending, but a point without a
prediction, a missing or garbled bench output or sweep file, or a run at another corner or
temperature fails the target.

Predicted output at 3.3 V in nA, from data/predict_spread.txt:

======= ============== ============== ==============
Point   symmetric_if3  symmetric_if10 symmetric_if30
======= ============== ============== ==============
tt-40   9.402          9.096          9.051
tt27    9.990          9.987          9.960
tt85    9.752          10.01          10.35
ss-40   9.357          8.720          8.761
ss27    9.899          9.578          9.616
ss85    9.690          9.587          9.996
ff-40   9.471          9.464          9.370
ff27    10.08          10.40          10.30
ff85    9.850          10.42          10.71
sf-40   9.343          9.085          9.061
sf27    9.956          10.01          9.984
sf85    9.771          10.05          10.40
fs-40   9.458          9.128          9.075
fs27    10.04          9.974          9.937
fs85    9.755          9.967          10.31
======= ============== ============== ==============

============== ======== =============== ================
Cell           Landing  Lowest / tt27   Highest / tt27
============== ======== =============== ================
symmetric_if3  -0.10 %  0.935 (sf-40)   1.009 (ff27)
symmetric_if10 -0.13 %  0.873 (ss-40)   1.043 (ff85)
symmetric_if30 -0.40 %  0.880 (ss-40)   1.075 (ff85)
============== ======== =============== ================

symmetric_if30 through ``signoff sim`` against the model:

====== ====== ============== ============== ======
Point  Supply Predicted (nA) Simulated (nA) Error
====== ====== ============== ============== ======
sf-40  3.3 V  9.061          8.847          +2.4 %
sf-40  2.2 V  8.757          8.546          +2.5 %
fs-40  3.3 V  9.075          8.873          +2.3 %
fs-40  2.2 V  8.770          8.572          +2.3 %
====== ====== ============== ============== ======

The temperature moves the output more than the process does. Every corner loses about 9 % from 27 C
to -40 C in symmetric_if10 and symmetric_if30, and at 27 C ss and ff sit either side of tt (3.4 to
4.1 %) while sf and fs stay within 0.5 % of it. The extremes are therefore ss-40 and ff85, a span of
0.87 to 1.08 of tt27 for symmetric_if30. symmetric_if3 spreads least, but the check found the model
44 to 58 % off its current (in the cell before landing), so its row says little. At sf-40 and fs-40
the model puts symmetric_if30 2.3 to 2.5 % high at both supplies (the check's committed table, of
the cell before landing, has it 2.7 % low at sf-40), and it gets the 3.4 % fall from 3.3 to 2.2 V
right to 0.1 %.

The table is data/predict_spread.txt, from ``python -m nutbias.spread --out
data/predict_spread.txt`` on commit 8a17060 (on main at 4b75958, with the tables of the l4-tables
merge and the longer SCM1 stacks), pinned to three cores with ``taskset -c 5,6,7``. It took 66 s in
all: 7.9 s to size the three cells, 11.8 s for the 47 predicted outputs (45 at 3.3 V and two at 2.2
V) in three worker processes and 45.8 s for the ``signoff sim`` call (``signoff sim -j 2 --out
build/spread/runs signoff/nutbias.toml predict_spread --schematic --corner sf,fs --at temp=-40 --at
vdd=3.3``). The same command on the l4-tables merge alone (37e14f0) wrote the same table. Before
that merge (on e88c9b7) it gave the same outputs at the fourteen points that it could read, and the
same simulated figures, and failed at fs85, where the old reader refused a stack row
(data/g5v0d10v5_stack.csv, row 62043). Only symmetric_if30 at sf-40 and fs-40 was simulated. The
extreme points ss-40 and ff85, tt27 of this run, the other two cells, the extracted cells and
mismatch at the corners were not simulated, and the model gives 2.2 V only for the simulated cell.

The tests (tests/test_spread.py) hold the lowest and highest picks with unequal values in both
orders and with tt27 itself at either end, the first of equals, a point without a prediction or
without tables, the table on a two-cell case at three places, a simulated point without a
prediction, a missing, garbled or short sweep file, a sweep that disagrees with the operating point,
missing or garbled bench output, a run at another place, and the bench's ``--spread`` cells list and
places.

The fault
---------

The fault swap_inversion_levels (tests/faults/swap_inversion_levels.patch) swaps the forward and
reverse levels in ``scm.voltage_from_levels``, which ``nutbias.loop`` uses for both SCMs, so VX and VY
change sign. The [[fault]] entry reruns only ``make predict-check-tt``, so that CI does not simulate
the other places once more for the fault. Since the sizer lands every cell with the model, the fault
stops the check before any simulation. Applied to a copy of the project at 4b75958, ``make
predict-check-tt`` failed with ``simple_k2_if3: the tool can't size this point`` (the loop of every
trial cell has no running point), the line that the entry expects.

Run time
--------

The four places take one ``signoff sim`` call per temperature. The CI run of commit adde815
(``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME) took 1819 s in all and passed
the check with its 11 listed misses and ``make predict-sigma`` with none. Its build/predict/table.txt
is data/predict_places.txt below the first line, as its build/predict/sigma/table.txt is
data/predict_sigma.txt, and Design review, row 11, keeps the CI times. The tests of the check
(tests/test_predict.py, tests/test_supply.py, tests/test_loop.py and tests/test_params.py) hold the
25 % limit and the landing's 2 % just inside and outside in both signs, a sweep without a knee as a
miss that must be listed, the worst and median picks in both orders, keys
with and without places, missing and garbled bench output, sweep files and tables, a level just
outside the ladder, a loop whose levels do not settle, the drain offsets and the stack share by
hand, the stack current share between two series counts by hand, a stack running just outside the
share table, a channel tied to its row, a figure that loses its running point alone, and the bench's
sensitivity on a stand-in cell whose current is 1 nA exp((VG - VS)/50 mV), which must read 2 %/mV.

``make bench-predict`` (tests/bench_predict.py) times the running-point model on the drawn cell,
design/sbcs_symmetric.toml, against one ngspice operating point of the same cell. The operating point
is the ``dc`` bench (tb/dc.spice) at tt, 27 C and 3.3 V, run once as ``signoff sim -j 1 --samples 0
... dc --corner tt --at temp=27 --at vdd=3.3 --schematic`` with its own folder under build/. We time
the whole call, so it includes signoff's start, the header and netlist that it writes and ngspice's
reading of the kit's models as well as the operating point itself. Each model step is the median of
five repeats after one warm-up. The tables are read in a fresh process for each repeat, so that a
reader's cache can't serve the repeats, and the other steps reuse the tables read once. The target
pins nothing, so a fair run has one idle core to itself. It prints the budgets of 20 ms for the
current and 200 ms for every figure at one place beside the times and exits 0 over them, and it fails
only when a step can't run (signoff sim fails, a table can't be read or the model has no running
point). tests/test_bench_predict.py holds the verdicts just either side of each budget, the
ratios to the operating point by hand, and an operating point that can't run or can't be read. The run of commit bce43a6 on 2026-12-26, pinned to one core (``taskset -c 7 make bench-predict``,
8 cores, load average 1.5), wrote data/bench_predict.txt:

=========================== ======== ============ ======== =======
Step                        Time (s) Over ngspice Budget   Verdict
=========================== ======== ============ ======== =======
ngspice operating point     1.220    1
tables of the 15 places     1.000    0.82
current at tt27, 3.3 V      0.0430   0.035        0.020 s  over
every figure at tt27        0.263    0.22         0.200 s  over
current at the 15 places    0.656    0.54
=========================== ======== ============ ======== =======

The model gave 9.175 nA against 9.448 nA simulated, as in the mirror case. The first solver and the
reader that parsed each table for every place took 0.513 s for the current, 4.369 s for every figure
and 14.55 s for the tables of the 15 places in the run of bbcf63e (not pinned, load average 2.2).

The current and every figure stay over their budgets because the search keeps the passes of the first
solver, which the same answers require (The model, above). The drawn cell's current takes 44 passes:
the loop without offsets and three drain passes, each settling in 11. A pass costs about 0.8 ms on one
core, in about equal parts the channels of the six nfets and the search of the root, and the rest in
reading the level rows and the levels that move. Three steps were timed on the drawn cell at tt27. The
first, the residual over the search grid at once, took 0.166 s for the current and 1.19 s for every
figure. The second added the caches of ladders and share curves and solved the loop without offsets
once for every supply (0.105 and 0.50 s). The third added the search without range checks, the
windows, the channels built together and the drain integrals over arrays (0.039 and 0.245 s). These
were one-off timings of this step on the working tree, not committed. A start of each drain pass from
the last solution would take the current to 25 ms and every figure to 135 ms, but it moves 27 figures
of the check.

The operating point took 0.8 to 1.2 s in our runs, well under the 3.6 s noted for it earlier. signoff's
header reads the kit's continuous models of the tt corner, and we have not measured where the
difference comes from.

The corner search screens its candidates with ``nutbias.screen.screen(design_paths, low, high,
places, tables)``. It reads the tables of each place once for all candidates (``read_places``, whose
result a search can also pass as ``inputs`` to several screens), predicts each candidate's output at
3.3 V at the fifteen points, and computes every figure of ``predict.predict`` only for the candidates
whose output lies within [low, high] at every point. A candidate that the model can't solve at some
point, at 3.3 V or in any of its figures, is reported as unsolved with the reason and is never counted
inside. A table or a design file that can't be read stops the screen with ``ScreenError``. The screen
prints the candidate count, how many were inside, outside and unsolved, and the time of each step. On
the command line, ``python -m nutbias.screen --low 8n --high 12n [--places tt27,ss-40] DESIGN ...``
prints one row per candidate with its least and greatest output and their places, each reason, and
the highest of each figure over the points for the inside candidates. It exits 0 once it has run and
1 when it can't. At the times above one candidate costs about 0.66 s at the fifteen points and an
inside one some 3.9 s more for its figures, so the 10 s budget of the whole search holds about fifteen
candidates, or two inside ones with their figures.

The tests of the screen (tests/test_screen.py) take two mirror cases whose outputs at tt27 lie either
side of the low bound, in both orders, each bound exactly at and just past the least and greatest
output of the drawn cell, a cell whose SCM2 alpha lies below SCM1's (so the loop has no running point)
and a figure that loses its running point, a missing table of each of the five and a garbled parameter
and drain table, and the calls of ``predict.predict``, which only the inside candidates may make. One
test screens the drawn cell at all fifteen points.
