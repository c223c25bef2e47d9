Device parameters from the kit's models
=======================================

The sizing tool describes every segment by three ACM values, the sheet specific current I_SH, the
slope factor n and the threshold VT0 (ACM relations of the sizing library, relations (2) and (4)).
``nutbias extract`` takes them from ngspice runs on the kit's sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5 models at tt, ss, ff, sf and fs and at -40, 27 and 85 C, and writes
data/g5v0d10v5.csv, one row for each model, corner, temperature, method and segment. Every deck
includes the corner header that signoff builds, because the extraction runs as a signoff command
bench. The paper's 1.5 um values are never used.

Two methods
-----------

The gate sweep is the method of the first sizing. The source and body are at ground, the drain is
2 V above the source, and the gate is swept. Relation (4) with VS = 0 is fitted to ID(VG), which gives
n, VT0 and I_S. This is how a mirror works, with its source on the rail and its gate driven, so the
gate values serve the gm/ID of the mirrors and their mismatch terms.

A gate sweep alone does not serve the SCMs. In SCM1 and SCM2 the saturated device (MN2, MN8) has
its source lifted to X or Y, and the current follows that source voltage. Relation (4) says the
source enters with phit, and the gate with n phit. The kit's thick-oxide models do not agree: at
fixed gate voltage the current falls more slowly with VS than exp(-VS/phit). With the gate values
the first sizing predicted 6.83 nA of output current where ngspice gave 9.45 nA, and VX at 66 mV
where the cell ran at 100 mV (First sizing of the symmetric reference, section Simulation against
the hand calculation).

The source sweep measures that dependence directly, as the ACM method does. The gate is held at a
set of voltages, the body is at ground, the drain stays 2 V above the source, and the source is
swept. At each gate voltage the whole relation (4),

::

  (VP - VS) / (k phit) = F(ID / I_S)

is fitted to ID(VS), with VP, I_S and the factor k on phit free. Then n is dVG/dVP and VT0 is the
gate voltage at VP = 0. The table also gives k and the peak of gms phit / ID. The source values
serve the SCMs.

The fit is made over the whole curve because a single point does not work on this kit. The
classic reading takes VP where gms/ID = 2/(3 phit), that is i_f = 3. The weak-inversion peak of
gms phit / ID is only 0.80 to 0.89 for the wide nfet, and for the nfet 8/20 at VG of 1.5 and 2 V the
curve lies on 2/3 from 1 to 40 nA and crosses it four or five times, so VP moves by more than 100 mV
with the crossing taken (Design review of the plan, second round, case S1). For the 1 um wide
segment of SCM1, gms phit / ID stays at or below 0.66 inside the window at gate voltages of 1 to
2 V (figure below). The table's peak_gms is taken at every gate voltage of the sweep and down to a
hundredth of the window, where the curve rises again, and reads 0.91 for that segment.

The fit and its bound
---------------------

Both fits use the same currents, 1 to 100 nA for W/L = 1/20, scaled with W/L, so that every
geometry of a model is fitted over the same inversion levels (about 0.1 to 10 for the nfet). Each
fit is run from several starting points. Two minima of similar cost whose parameters differ at the
printed precision are two solutions, and the run stops.

Every fit records its worst relative current error over its window (worst_error). A fit worse
than 5 % stops the run with a message that names the device, corner, temperature and geometry. In
the source fit, VG against VP is fitted with a cubic, whose value and slope at VP = 0 give VT0 and
n, and I_S and k are read at VP = 0 from quadratics in VP. A cubic that misses any gate voltage by
more than 1 mV also stops the run.

Note that n from the source sweep is not the gate-sweep n. It relates VG to VP on the source's
scale, where the source slope is 1/(k phit), so the product of n and k from the source sweep is
near the gate-sweep n. For n1l20 at tt and 27 C the gate sweep gives n = 2.030, and the source
sweep n = 1.429 and k = 1.388, whose product is 1.98. The source values are read at VP = 0, near
threshold. Higher up, VP grows more slowly than (VG - VT0)/n, and at VG = 2 V the fitted curve of
the picture below sits 43 mV to the left of ngspice at 10 nA. VX does not depend on n or VT0, but a
gate voltage computed from them reads low there.

The whole extraction of both devices, five corners, three temperatures and the full grid, with
the level, drain, stack and stack current tables below, took 1734 s with ``nutbias extract -j 4`` on
the eight-core machine, with a second extraction on the other four cores. That run wrote the
committed tables. A run without the stacks of 100 and 200 segments took 1638 s, and one without
those and the stack rows of level 0.003 took 1662 s (743 s
with ``-j 6`` before levels 0.003 and VDS = 0.3 V were added). It stays out of CI. ``make
extract-check`` repeats 32 parameter rows, 320 level rows, 1280 drain rows, 3469 stack rows and 1120
stack current rows of it, leaves out the same 3 stack rows, and runs the 192 stack checks below, in
66 s (``make extract-check`` by hand on the committed tables), and ``make test`` runs it.

Parameters at each inversion level
----------------------------------

Relation (4) with one slope factor and one I_S does not span weak to strong inversion in this kit.
For n1l20 at tt and 27 C the source sweep gives an I_S at level 30 of 0.62 times the global row's,
and a factor k of 1.46 at levels 0.03 and 0.1 against the global 1.39. data/g5v0d10v5_levels.csv
therefore holds both methods again, fitted over one decade of current around each of the levels
0.003, 0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30 and 100, for every corner, temperature and geometry. The
level is nominal. The window's centre current is the level times the global row's I_S of the same
method and geometry, and the window runs from the centre divided by sqrt(10) to the centre times
sqrt(10).
Where a sweep stops serving the window, the window is cut there: at the foot, where the current
falls below 100 times the current at zero gate voltage, and at the top, where the source sweep
starts (VS = -0.45 V) or the gate sweep ends (3.5 V). A cut window must still hold its centre and
half a decade, or the run stops. The cuts fall on the windows of levels 0.003, 0.01 and 100.

Over one decade, (4) defines only two parameters: the slope and I_S exp(VP/(k phit)) in weak
inversion, and VP and I_S/k^2 in strong inversion. One value is therefore held at the global row's:

=========== ===================================== =============================================
Levels      Gate rows, ID(VG) at VS = 0           Source rows, ID(VS)
=========== ===================================== =============================================
0.003 to 3  VT0 held, n and I_S fitted            VP = (VG - VT0)/n held, k and I_S fitted
10 to 100   n held, VT0 and I_S fitted            k held, VP and I_S fitted
=========== ===================================== =============================================

A source row is read at zero source bias. On each gate curve of the source sweep the window lies at
some VS, and the row is interpolated between the two neighbouring curves whose window centres
bracket VS = 0, linearly in ln of each curve's current at VS = 0 (I_S in ln). The source sweep's
gates are 0.05 V apart for this. The row stores the global n, k as phit_factor, and vt0_v = VG - n VP
at the read point, so that VP(VG) can be computed from the row. Below level 10 this vt0_v is the
global VT0. Gate rows store phit_factor = 1.

The weak-inversion source factor, the k of the level-shift pair and of any device in deep weak
inversion, is the source rows' phit_factor at levels 0.03 and 0.1. At level 0.03 it spans 1.32 to
1.50 for n8l20 and 1.33 to 1.56 for n1l20 over the corners and temperatures. The source rows of
n1l20, as I_S over the global row's I_S, and k:

=========== ============== ===== ===== ===== ===== ===== ===== =====
Point       Level          0.03  0.1   0.3   1     3     10    30
=========== ============== ===== ===== ===== ===== ===== ===== =====
tt, 27 C    I_S / I_S,g    0.927 0.903 0.989 1.023 1.003 0.768 0.622
tt, 27 C    k              1.465 1.460 1.406 1.368 1.394 1.388 1.388
sf, -40 C   I_S / I_S,g    0.739 0.837 0.964 1.019 1.003 0.795 0.649
sf, -40 C   k              1.560 1.502 1.426 1.374 1.393 1.394 1.394
=========== ============== ===== ===== ===== ===== ===== ===== =====

A level fit worse than 5 % below level 10, or 12 % from level 10 up, stops the run. In the run of
the committed tables (``nutbias extract -j 4``) the worst rows kept were 5.00 % below level 10
(source, n1l20 at tt and 27 C, level 0.003, and 4.8 % above level 0.003, gate, n2l20 at tt and 85 C,
level 0.01) and 11.6 % above (gate, n16l1 at tt and -40 C, level 100), with medians of 1.2 % and 4.1 %
over 10692 and 4590 rows. The held slope sets the larger error at high levels. Over a decade of
strong inversion the kit's current grows more slowly than (4) allows, most of all on the 1 um
segments.

Level 0.003 serves the cell with MP1 doubled as it stood with one unit each of MN7 and MN8, whose
loop reads MN3 at level 0.0091 at tt and 27 C (Predictions of the tool against ngspice, section The
mirror case). It lies at the foot of what the
sweeps serve, so a row of level 0.003 is left out where the leakage floor lies above its window's
centre, where its fit misses the 5 % bound or fails, or where the reader would refuse it. At every
other level each of these stops the run, because a row missing from the middle of a ladder would be
read across, while one missing at its foot only shortens it. In the run of the committed tables 18
of the 1530 rows of level 0.003 were left out (section Rows left out and rows refused below). In 11
of them the floor lies above the centre: both rows of n1l1, n1l2, n2l1, n2l2 and n4l1 and the source
row of n8l1, all at sf and 85 C. The other 7 miss the bound by up to 0.24 points: the source row of
n2l20 at tt, ff, sf and fs and 27 C, and the gate rows of n8l10 at ff and sf and of n16l10 at tt, all
at 85 C. A device of those segments read below level 0.01 there fails, naming the ladder's levels.

The sweeps are set for the level windows. The gate sweep runs to 3.5 V, where every geometry
carries at least 4.2 times the top of its level-30 window (n1l1 at fs and 85 C). The source sweep
starts at VS = -0.45 V, and the tops of the level-30 windows need up to 0.39 V of forward bias
(n1l1 at ff and 85 C). The source sweep's gates ran from 0.3 to 2.0 V for the nfet and from 0.4 to
2.2 V for the pfet, and the lowest gate that level 0.03 reads is 0.40 V (n1l1 at sf and 85 C). The
foot of every level-0.03 window lies at least 157 times above the current at zero gate voltage (n1l1
at sf and 85 C). These figures come from the run with levels 0.03 to 30, before levels 0.003, 0.01
and 100 were added with their cut windows. The global source fit keeps its first span
(gates of 0.5 to 2.0 V for the nfet and 0.7 to 2.2 V for the pfet, VS from -0.3 V), so only the
finer gate step moved the main table. The gate rows did not change, and the source rows moved by
at most 0.0025 in n, 0.3 mV in VT0, 0.32 % in I_S and 0.0014 in k.

Level 0.003 lies a decade, about 0.1 V of gate, below level 0.03, so the source sweep's gates now
start at 0.2 V for the nfet and 0.3 V for the pfet. At -40 C the lowest pfet gates leave the current
at VS = 0 on the leakage floor, where it no longer rises with VG, and the level rows take the gates
from the last one at which it does not rise. The first subset run with the lower gates stopped
there, on p8l20 at tt and ss and -40 C.

The whole window of level 100 is out of reach. Its top needs about 0.45 V of forward source bias
on the 20 um segments at 27 C, 0.55 V at 85 C and up to 1.2 V on the 1 um nfets, but below about
-0.45 V (-40 C) to -0.55 V (85 C) the model's current stops following the source. Its row is
therefore fitted over the window cut at the sweep's start, which still holds the level itself and
half a decade below it. The SCMs of the cells with i_f1 near 30 are read at levels of 30 to 50, so
they need this row. n2l0p5, the only
segment shorter than 1 um, gets no level rows, because its level-30 source window needs more
forward bias than the sweep gives at 9 of the 15 corner points. Both findings come from plain
ngspice sweeps of every geometry at every corner point with signoff's start-up file, run while the
bench was written and not committed.

Drain sensitivity
-----------------

One value of DIBL per device does not serve the line budget. MN3 at L = 20 um moves X by 0.52 mV/V
at VDS = 0.85 V and by 0.30 mV/V at 2.35 V (Design review of the plan, second round, case S4).
The extraction therefore tabulates, for every geometry, corner and temperature, the shift of the
gate voltage per volt of drain voltage at constant current (DIBL, mV/V) and gds/ID (1/V), at VDS =
0.3, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0 and 3.5 V, at inversion levels of 0.003, 0.01, 0.03, 0.1, 0.3, 1,
3, 10, 30 and 100 of the gate row. Level 0.003 serves the stack current share below and MN3 of the
cell with MP1 doubled, and the levels above 30 serve the stack current share. The points reach 3.5 V
because MP2 of a symmetric cell at 3.6 V sees up to 2.9 V, and down to 0.3 V because MN3's drain
path starts at MN4's drain, vbn - VY, which comes near 0.5 V at the hot corners (0.577 V for the
drawn cell at sf and 85 C, 0.525 V for the cell with MP1 doubled at ss and 85 C). A device saturates
near phit (sqrt(1 + i_f) + 3), about 0.1 V in weak inversion but 0.34 V (27 C) to 0.40 V (85 C) at
level 100. The rows of the highest levels at 0.3 V are therefore triode figures, which no cell
reads: n8l20 at level 100 at tt and 27 C has gds/ID of 1.83 /V there, against 0.34 /V at 0.5 V and
0.0099 /V at 1 V. Between 0.3 and 0.5 V the table is read linearly, as between its other points. The
table is data/g5v0d10v5_drain.csv. At constant current dVG/dVD = -gds/gm, so DIBL is gds/gm, with
gm/ID from two gate voltages 2 mV either side and gds/ID from drain voltages 10 mV either side. The
deck sweeps only those three drain voltages around each point. Each level's gate voltage comes from
the gate fit and is rounded to 1 uV. The fits repeat only to about 1e-11 V from one process to
another: in the first CI run of the stack current table the gate of level 3 of n2l2 at tt and -40 C
printed 0.957548074 V where the committed run had printed 0.957548073 V, and that nanovolt moved the
drain share of twenty and fifty n2l2 at level 0.1 in the fourth digit, which the check compares. The
line budget integrates the table along each device's drain voltage path. An excerpt for MN3's
segment (n8l20) at tt and 27 C, DIBL in mV/V and gds/ID in 1/V:

======= ======= ============ ============ ============ ============ ============ ============
Level   VG (V)  VDS 0.3 V    0.5 V        1.0 V        1.5 V        2.0 V        2.5 V
======= ======= ============ ============ ============ ============ ============ ============
0.1     0.687   3.57, 0.065  1.16, 0.021  0.54, 0.010  0.45, 0.008  0.43, 0.008  0.43, 0.008
10      1.000   29.4, 0.241  3.91, 0.033  0.63, 0.005  0.37, 0.003  0.30, 0.003  0.30, 0.002
======= ======= ============ ============ ============ ============ ============ ============

The drain deck runs with gmin = 1e-18 S, where the fits keep 1e-15 S. Across the drain junction gmin
adds gmin/ID to gds/ID, and the stacks below carry down to a few pA. In a plain ngspice run at tt
and 27 C with signoff's start-up file, twenty n1l20 at level 0.01 (7 pA) kept a share of 0.0608 at
1e-15 S and 0.0503 at 1e-16 and 1e-18 S. Against the earlier table, 271 of the 7800 rows at levels
0.1 and 10 changed by one unit of the fourth digit (0.09 % at most), and the others are as printed
before. On n1l20 at fs and 27 C the present deck gave the earlier table's values at all ten points
of those levels with gmin = 1e-15 S, and moved six of them by one unit of the fourth digit with
1e-18 S (plain ngspice runs with signoff's start-up file), so the change is gmin's and not the short
sweeps'.

The DIBL at level 10 falls from 0.63 mV/V at 1 V to 0.30 mV/V at 2 V, the trend that case S4 found
for MN3, and at 0.5 V it is two (level 0.1) to six (level 10) times its value at 1 V. At 0.3 V it
triples again at level 0.1 and grows sevenfold at level 10.

Series stacks
-------------

A series stack does not keep 1/N of one segment's drain sensitivity. data/g5v0d10v5_stack.csv gives,
for stacks of 2, 3, 5, 7, 10, 20 and 50 segments of every geometry, corner and temperature (and 100
and 200 segments of n1l20 and n2l20, the rows that SCM1 of a landed cell is drawn from), the share,
gds/ID of the stack over gds/ID of one segment, at levels 0.003, 0.01, 0.1, 1 and 10 and VDS of 0.3,
0.5, 1.5, 2.5 and 3.5 V, and at every VDS of the drain table for levels 0.1 and 10, which the stack
check below uses. The deck simulates every level and drain voltage of the drain table, and the stack
table keeps this coarser grid so that it stays near 11 MB. The excerpt below comes from the first run,
which kept stacks of 4 and 14 as well.
Both are taken at the drain table's gate voltage of that level and at the same VDS across the whole
stack, with source and body at ground. The stacks sit in the drain deck, one segment and seven
stacks on one gate with each drain fed through its own sense source, so one run per geometry gives
both tables. At tt and 27 C and VDS = 1.5 V:

====== ===== ====== ====== ====== ====== ====== ====== ======= =======
Stack  Level 2      3      4      5      7      10     14      20
====== ===== ====== ====== ====== ====== ====== ====== ======= =======
p8l5   0.1   0.5448 0.3799 0.2925 0.238  0.1735 0.1234 0.08903 0.06275
p8l5   10    0.6212 0.4781 0.3985 0.3461 0.2793 0.2212 0.1761  0.1367
n8l20  0.1   0.5455 0.3803 0.2931 0.2384 0.1738 0.1232 0.08886 0.06165
n8l20  10    0.5717 0.4211 0.3419 0.292  0.2313 0.1812 0.1439  0.1122
====== ===== ====== ====== ====== ====== ====== ====== ======= =======

The share rises with the level. Seven p8l5 keep 0.1735 at level 0.1 and 0.1928 at level 0.3, where
1/7 is 0.1429, and two n8l20 keep 0.5455 and 0.5721. The subset of ``make extract-check`` simulates stacks of 2 and 7 of each of its
geometries a second time, at levels 0.1 and 10 and VDS = 1.5 V, as two operating points 10 mV
either side with the stack written as a chain of one subcircuit. The check fails when a share
differs from the table's by more than 1 %. In the CI run of f1d54c8 the 64 pairs agreed to 0.12 %. At
level 10 every share of the subset lies at least 1.6 % from 1/N, so a table of 1/N fails the
check there. At level 0.1 the short segments come close to 1/N (p2l2 in pairs at -40 C keeps
0.4956 at ss and 0.5055 at tt).

Current of a stack
------------------

A series stack does not carry 1/N of one segment's current at the same gate voltage either. The
drain deck's currents give data/g5v0d10v5_stack_current.csv: for every geometry, corner,
temperature, series count of the stack table and level of the drain table, one segment's current
and the share, N times the stack's current over it, at VDS = 2 V (the drain voltage of the level
rows) with source and body at ground. At tt and 27 C, against the level:

====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Stack  Count  0.01   0.03   0.1    0.3    1      3      10     100
====== ====== ====== ====== ====== ====== ====== ====== ====== ======
n1l20  2      1.050  1.068  1.057  1.019  0.962  0.925  0.921  0.973
n1l20  20     1.122  1.180  1.177  1.102  0.975  0.880  0.845  0.914
n1l2   7      1.104  1.090  1.047  0.971  0.868  0.802  0.791  0.891
n8l20  2      1.040  1.053  1.038  0.998  0.940  0.903  0.900  0.952
p8l5   7      1.140  1.157  1.160  1.128  1.040  0.933  0.846  0.883
====== ====== ====== ====== ====== ====== ====== ====== ====== ======

A stack carries more than 1/N in weak inversion and less in moderate inversion. In 5253 of the 5460
curves of the table (one a segment, count, corner and temperature) the share peaks at or below level
0.3 and dips between levels 1 and 30. The other 207 are the short segments (n2l0p5 and the nfets of
L = 1 um, with seven pfets of L = 2 um), whose share rises again to its largest value at level 100. A loop in which the two devices of
an SCM are different stacks, or the same stack at different levels, therefore sees a current ratio
that moves with the current (Predictions of the tool against ngspice, section The model). At level
0.003 the share also carries the leakage of the stack's junctions, as fifty n1l20 at tt and 27 C
(1.39, against 1.23 at level 0.01) show.

The tool reads the share on a natural cubic spline in ln of one segment's current through the
half-decade levels (``nutbias.params.ShareCurve``). Against gate sweeps of 10 mV steps of six stacks
at tt27, ss-40 and ff85 the spline kept the share within 0.2 % and its slope against ln of the
current within 0.005, where straight lines between the levels left up to 1.1 % and 0.03 (plain
ngspice runs with signoff's start-up file, not committed). The subset of ``make extract-check``
simulates stacks of 2 and 7 of each of its geometries a second time as chains of one subcircuit, at
levels 0.1 and 10, where the share must agree with the table's, and at levels 0.5 and 5, where it
must agree with the spline at the simulated current of one segment, each within 1 %. In the CI run
of f1d54c8 the 64 pairs at the table's levels agreed to the printed digits and the 64 between them to
0.10 %. At level 10 every share of the subset lies at least 8 % from 1, so a table of series-consistent
stacks fails the check there.

Rows left out and rows refused
------------------------------

The tool reads the tables one corner and temperature at a time (nutbias.params and nutbias.supply).
A table that is missing or garbled fails at once: a wrong header, a row of the wrong length, or a
field that does not parse as a number, at any corner. A row of the corner and temperature read whose
values the reader refuses does not fail the table. Such a row is a share, level or current that is
not positive, a value that is not finite, n outside 1 to 4, or a ladder of one level. It refuses its
segment at that corner and temperature, and in the stack table only its segment's stack of that
series count. A lookup of a device from a refused segment or stack fails, naming the file and the
row, and a cell that reads none is served. The stack table also refuses a stack that lacks a point
that other segments hold at its count, so that no lookup reads across a hole. The earlier readers
refused the whole corner point for one such row, which took every cell's prediction at fs and 85 C.

The extraction writes no row that its reader refuses. A stack share of zero or below is left out,
and the level rows of level 0.003 as above. A drain or stack current row that the reader would refuse
stops the run. The extraction prints every row that it leaves out, the table lists it in a comment
line under its first line, and ``make extract-check`` fails where its subset leaves out a row that
the committed table holds. The run of the committed tables left out the 18 level rows above and 126
stack rows. 82 of them are stacks of n1l20 and n2l20 (32 each of 100 and 200 segments and 18 of
fifty) at levels 0.003 and 0.01. The run before the longer stacks left out 58, all of fifty segments:
57 at level 0.003 (VDS = 1.5 or 2.5 V, nfets of L = 10 and 20 um,
42 of them printed as 0 and 15 below it, down to -0.081), and fifty n16l20 at level 0.01 and VDS =
1.5 V at fs and 85 C, printed as 0. The longest stacks at the lowest levels are past what the drain
deck resolves. Over the 20 mV between the two drain points the current of fifty n16l20 at level 0.01
moves by a few parts per million, near the reltol of 1e-6, and its share at 1.5 V scatters from
0.0059 (tt, 27 C) to 0.042 (ff, 85 C) over the corner points. The shares of fifty segments at levels
0.003 and 0.01 that the table keeps carry the same scatter. A stack is refused by its count, so the
left-out rows refuse stacks of 21 to 50 segments of their segment and corner point and nothing else.
None of the 16 cells of the prediction check reads such a stack at any of the 15 corner points (a
scan of their design files with nutbias.supply.output_at at 3.3 V, not committed). Were the refusal
by segment, fifty n8l20 at tt and 85 C would refuse MN3 of the drawn cell there.

Against the tables of 9b37724 the new tables agree byte for byte at every row that both hold, but
one: the source row of p2l5 at ss and 27 C and level 0.03 has I_SH of 7.2337e-08 A where it had
7.2336e-08 A, with I_S unchanged as printed. The likely cause is the lower start of the source sweep's
gates, from which ngspice reaches the later gate voltages along another path. The new tables hold
1512 rows of level 0.003, 7800 drain rows at 0.3 V, and 49083 stack rows at level 0.003 or at 0.3 V
besides. The two runs of the new grid agree byte for byte at every row that both hold. The run with
the longer stacks changes only rows of n1l20 and n2l20, whose drain deck now holds 397 segments in
place of 98: 21 drain rows move in the fourth printed digit, one stack current share by 1e-4, and
1384 drain shares of their stacks, the largest those of twenty and fifty segments at level 0.003,
which scatter by up to a factor of three as described above. No cell of the check reads a drain
share of n1l20 or n2l20, because only SCM1 and SCM2 are built from them.

Pictures of the fits
--------------------

``make figures`` runs the sweeps bench (``signoff sim signoff/nutbias.toml sweeps --schematic
--corner tt --at temp=27``, nutbias/sweeps.py), which sweeps the gate and the source of one nfet and
one pfet segment of the cell. It then writes data/source_fit_tt.csv (our own source fit, below)
and the two pictures below with doc/figures/devices.py. The fitted curves take their values from
data/g5v0d10v5.csv. Without that table the gate values come from data/acm_tt.csv and the source
values from data/source_fit_tt.csv. The legend names the file used.

.. figure:: figures/nfet_n1l20_tt27.png

   n1l20 (1 um by 20 um, the segment of MN1, MN2 and MN7) at tt and 27 C, from ``make figures``
   with data/g5v0d10v5.csv. Left: ID and gm/ID against VG from ngspice (black) and from the gate row
   (red). Right: ID and gms/ID against VS at five gate voltages, with the source row dashed. gms/ID
   stays near 26 /V in the window, against 1/phit = 38.7 /V.

.. figure:: figures/pfet_p8l20_tt27.png

   p8l20 (8 um by 20 um, the segment of the mirrors) at tt and 27 C, in magnitudes, from
   ``make figures``, drawn as the nfet picture with four gate voltages.

The gate fit follows ngspice from the leakage floor to about 1 uA, and the local slope of the kit's
curve bends around the fitted 1/(n phit), because the model has no constant slope factor in weak
inversion. In the source sweeps gms/ID never reaches 1/phit. With the source row, the pfet curves sit
within 5 mV of ngspice at 10 nA at every gate voltage. The nfet curve fits at 1 V (4.6 % over the
window) and moves away above, by 43 mV at 2 V, as the section on the fit explains. These shifts were
computed from the sweeps of ``make figures`` and the rows by a one-off script that is not
committed.

Our own source fit
~~~~~~~~~~~~~~~~~~

nutbias/sourcefit.py is a second, minimal source fit, written before data/g5v0d10v5.csv existed and
kept as an independent check of it. It fits relation (4) at each gate voltage of the sweeps bench
(1.0 to 2.0 V for the nfet, 1.25 to 2.0 V for the pfet) over 1 to 100 nA, takes n and VT0 from a
straight line of VG against VP, and averages I_S (geometric mean) and k over the gate voltages.
Each gate voltage on its own fits its window to 3.2 % (nfet) and 1.4 % (pfet). It covers n1l20 and
p8l20 at tt and 27 C (data/source_fit_tt.csv), next to the extraction's source rows:

======= ================ ====== ======= =========== ====== ===========
Segment Fit              n      VT0 (V) I_SH (nA)   k      worst error
======= ================ ====== ======= =========== ====== ===========
n1l20   our own          1.340  0.904   190.2       1.396  15.3 %
n1l20   extraction       1.429  0.892   196.1       1.388  3.2 %
p8l20   our own          1.263  1.126   72.6        1.418  17.1 %
p8l20   extraction       1.289  1.104   66.5        1.376  3.1 %
======= ================ ====== ======= =========== ====== ===========

The two agree on k to 3 % and on I_SH to 3 % (nfet) and 9 % (pfet). Our combined values miss the
extraction's 5 % bound, because VG against VP is not a straight line and I_S falls by 7 % (nfet) and
19 % (pfet) over the gate voltages, so the extraction's reading at VP = 0 is the one to use. Against
SCM1 (below) our values give VX 6.5, 12.5 and 21.4 % low at the three levels, within 1.4 points of
the extraction's source row.

The SCM test of the two methods
-------------------------------

``make scm-methods`` (nutbias/scmtest.py) runs SCM1 of the cell on its own. The bench
(``signoff sim signoff/nutbias.toml scm_methods --schematic --corner tt --at temp=27``) takes the
twelve MN1 and eight MN2 segments from the cell's netlist, feeds ID2 into the diode MN2 with one
current source and a second ID2 into X, so that MN1 carries 2 ID2, and reads VX and VG1 at three
currents. The currents put i_f1 at 3, 17.55 (the first sizing) and 100 with the first sizing's gate
values (data/acm_tt.csv). The
same SCM is then solved with (7) to (9) with each set. The source set puts k phit in place of phit
in (8) and (9), and VG = VT0 + n VP. The last two columns turn the question round: they give the ID2
that the relations need to produce the simulated VX, which is what the loop asks of SCM1, since
the loop sets VX.

========= ============ ============ ====== ============ ========= ==================
ID2 (nA)  VX sim (mV)  Set          i_f1   VX ACM (mV)  VX error  ID2 at sim VX (nA)
========= ============ ============ ====== ============ ========= ==================
0.855     69.27        gate, first  3.00   46.76        -32.5 %   3.92
5.0       118.10       gate, first  17.55  75.10        -36.4 %   16.52
28.5      258.86       gate, first  100.0  148.57       -42.6 %   98.30
0.855     69.27        gate         2.57   45.48        -34.3 %   4.58
5.0       118.10       gate         15.05  71.31        -39.6 %   19.27
28.5      258.86       gate         85.79  139.10       -46.3 %   114.64
0.855     69.27        source       2.79   64.01        -7.6 %    1.27
5.0       118.10       source       16.32  101.65       -13.9 %   7.66
28.5      258.86       source       93.00  199.77       -22.8 %   51.49
========= ============ ============ ====== ============ ========= ==================

"gate, first" is the first sizing's data/acm_tt.csv (n1l20: I_SH = 182.3 nA, n = 2.044, VT0 =
0.888 V). "gate" and "source" are the n1l20 rows of data/g5v0d10v5.csv at tt and 27 C (I_SH = 212.6
nA with n = 2.030, and I_SH = 196.1 nA with n = 1.429, VT0 = 0.892 V and k = 1.388). The table with
VG1 and the first line of each parameter table is data/scm_methods.txt.

The tool uses the source set for the SCMs. It cuts the VX error at the design point from 40 % to
14 % and the current error at the simulated VX from a factor of 3.9 to 53 %. Most of the gate set's
VX error is the factor k. With k = 1.39 the relations still read low, and more so at high levels. A
likely cause of the rest is the triode side of MN1. ``make figures`` also sweeps the drain
of one n1l20 segment at VG = 1.1 V with the source at ground (data/triode_n1l20_tt.txt). Relation
(1) with i_r from the drain, as (6) uses it, gives the current at small VDS:

============ ============================ ========= ==========
VDS (V)      ngspice ID / ID(2 V)          gate set  source set
============ ============================ ========= ==========
0.01         0.074                        0.133     0.094
0.05         0.336                        0.553     0.416
0.10         0.588                        0.852     0.700
0.20         0.869                        0.995     0.955
============ ============================ ========= ==========

The kit's device leaves the linear region more slowly than either set predicts, so MN1 carries less
at a given VX than (6) says, and VX must rise to pass 2 ID2. We use the same k for the drain in (4),
and the source sweep cannot test that, because its drain stays saturated. The prediction check of the next step must show
how much of it is left in the whole loop, where SCM2 is built the same way (a triode n1l20 under a
lifted diode) and may err in the same sense. In the three symmetric cells that the prediction check
sizes with the source set, the loop's current lies 17 % below to 20 % above ngspice (Predictions of
the tool against ngspice).

With the source set, SCM1 of the first sizing at 5 nA comes out at i_f2 = 4.08, i_f1 = 16.3 and
VX = 101.7 mV, against 75.1 mV with the first gate set and 118.1 mV in ngspice. nutbias.topology and
nutbias.loop carry k for both SCMs, each SCM at its triode device's k, and the first sizing
recomputed with this set is in First sizing of the symmetric reference, section Sizing by the tool.

The tests (tests/test_scmtest.py) hold the relations at the first sizing to the hand value of
75.09 mV, check the bench on square-law stand-ins of the two models against VX = sqrt(16 ID2/K), and
make a garbled or incomplete bench output, a current of the wrong sense in vss, another
temperature or other segment counts fail.

Pelgrom check
-------------

nutbias.mismatch takes the kit's coefficients, A_VT = 8.2 mV um for the nfet and 12 mV um for the
pfet (sw_mm_vth0 in models_global.spice, VT only), and gives one device sigma_VT = A_VT / sqrt(W L),
with a series stack taken as one device of its whole area. The two sides of a matched pair each
draw their own threshold, so the gate-voltage difference of a pair has sigma = sqrt(2) A_VT /
sqrt(W L). The kit's comment on the nfet value (11.6/sqrt(2)) reads the same way.

``make pelgrom`` (nutbias/pelgrom.py) runs four pairs of diode-connected devices at 5 nA, with
signoff's mismatch switched on as for the mismatch row (MC_MM_SWITCH=1, a seed for each sample, here
signoff's seeds 1 to 100): one 8 um by 20 um segment and a stack of two, of each model, which are
the segments of MN3, MN4 and the mirrors. It first runs the nominal point, where the two sides
must agree to 1 uV. It fails when a measured sigma falls outside 0.820 to 1.185 times the
predicted value, the two-sided 99 % band of a 100-sample sigma, so a coefficient off by sqrt(2)
fails either way. At tt and 27 C (data/pelgrom_tt.txt):

===== ====== ========== ======= ================ ================ =======
Pair  Model  Segments   VG (V)  sigma, MC (mV)   Pelgrom (mV)     Ratio
===== ====== ========== ======= ================ ================ =======
n1    nfet   1 x 8/20   0.649   1.045            0.917            1.140
n2    nfet   2 x 8/20   0.685   0.615            0.648            0.949
p1    pfet   1 x 8/20   0.948   1.338            1.342            0.997
p2    pfet   2 x 8/20   0.980   0.995            0.949            1.048
===== ====== ========== ======= ================ ================ =======

All four lie inside the band. The single nfet reads 14 % high on this draw. A second draw of 100
samples (``--seed 2``, signoff's seeds 20001 to 20100, run by hand and not committed) gave ratios of
0.844, 1.092, 1.020 and 0.956, so the two draws of the single nfet pool to 1.00. The coefficients
that nutbias.mismatch uses, and its stack rule, agree with the kit to within the spread of 100
samples.
