First sizing of the symmetric reference
=======================================

The symmetric cell of "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology" (Sections III
to V) is sized here by hand. The core current is I = 5 nA, the output mirror has a gain of two, and
MN3 equals MN4. The sizes live in ``design/sbcs_symmetric.toml``, which is the single source for the
schematic and the layout. The tool will size the cell later, and this calculation is the point it
must reproduce.

Device parameters
-----------------

We take I_SH, n and VT0 from a gate sweep of each segment geometry of the design at tt and 27 C. The
deck is ``data/acm_tt.spice``. Each device is saturated (VDS = 2 V) with source and body at ground.
``python -m nutbias.extract data/acm_tt.spice data/acm_tt.csv`` runs it and fits the ACM current to
each sweep between the leakage floor and i_f = 30. The first guess comes from the point where i_f = 3,
where VG = VT0 and gm/Id = 2/(3 n phit). The result, ``data/acm_tt.csv``, reads:

========== ======== ======== ======= ========== ===========
Segment    W (um)   L (um)   n       VT0 (V)    I_SH (nA)
========== ======== ======== ======= ========== ===========
n1l20      1.0      20       2.044   0.888      182.3
n8l20      8.0      20       2.042   0.896      256.7
n6p3l20    6.3      20       2.046   0.896      255.5
p8l20      8.0      20       1.926   1.115      76.0
p2l2       2.0      2        1.774   1.028      58.1
========== ======== ======== ======= ========== ===========

The two nfet segments of the start-up branch are fitted the same way from their own deck,
``data/acm_tt_startup.spice``, into ``data/acm_tt_startup.csv``: n2l2 (2 um by 2 um, MS1) gives
n = 2.123, VT0 = 0.914 V and I_SH = 292.1 nA, and n2l0p5 (2 um by 0.5 um, MS2) gives n = 2.214,
VT0 = 0.871 V and I_SH = 420.0 nA. The native segments nat1l20 and nat10l4 are not fitted: while the
core runs they sit at or near zero gate-source voltage, where a sweep that starts at 0 V has no
weak-inversion points.

The fit window starts at a multiple of the current at zero gate voltage. When start-up segments
were first added to the core devices' deck, the fits of n8l20 and n6p3l20 moved by up to 1.4 % in
I_SH and 0.1 % in n, although their own devices did not change, and the fit of n2l2 moved by 0.1 %
when the other segment of its deck changed; which input moved was not traced. The core devices' deck
was therefore left as it was, and it reproduces the table above exactly.

Note that the narrow nfet has a sheet current 30 % below the wide ones, so each SCM uses the value of
its own segment. The kit's thick-oxide models also have no constant slope factor in weak inversion.
The local value of n phit falls from 0.055 V near threshold to about 0.035 V four decades lower.

ACM relations
-------------

We use the relations of Section II and III of the paper with phit = 25.85 mV at 27 C. With
F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1), relation (4) reads (VP - VS)/phit = F(i) for the
forward level at the source and the reverse level at the drain. The specific current is
I_S = I_SH W/L, and the drain current is I_S (i_f - i_r).

In an SCM the triode device (MN1) carries 2I and the saturated device (MN2) carries I. Both share the
gate, and the node between them is the drain of MN1 and the source of MN2, so i_r1 = i_f2. With
I_S2 i_f2 = I and I_S1 (i_f1 - i_f2) = 2I this gives relation (7) for our current ratio of two,

  i_f1 = alpha i_f2, with alpha = 1 + 2 S2/S1,

and the voltage at X follows from (8) and (9) as VX = phit (F(i_f1) - F(i_f2)). SCM2 (MN7, MN8) obeys
the same relations, and in deep weak inversion VY tends to phit ln(1 + 2 S8/S7), relation (11). The
loop holds VX = VY because MN3 and MN4 are equal and carry equal currents.

The sensitivity of the current to a shift of VX, relation (13) for our ratio of two, is

  (1/I) dI/dVX = 1 / (phit i_f1 (1/(2 (sqrt(1 + i_f1) - 1)) - 1/(2 alpha (sqrt(1 + i_f1/alpha) - 1)))).

Hand calculation
----------------

SCM1. We choose alpha = 4, so S2/S1 = 1.5, and MN1 as a stack of twelve 1 um by 20 um segments
(L = 240 um) and MN2 as a stack of eight (L = 160 um):

- I_S1 = 182.3 nA / 240 = 0.760 nA and I_S2 = 182.3 nA / 160 = 1.140 nA;
- i_f2 = 5 nA / 1.140 nA = 4.39 and i_f1 = 4 x 4.39 = 17.6;
- check: I_S1 (i_f1 - i_f2) = 0.760 nA x 13.2 = 10.0 nA = 2I;
- VX = 25.85 mV x (F(17.6) - F(4.39)) = 75.1 mV;
- sensitivity (13) at i_f1 = 17.6: 3.9 %/mV.

SCM2. MN7 is one 1 um by 20 um segment, so I_S7 = 9.12 nA. MN8 is one segment of width W8 and length
20 um. Solving VY = 75.1 mV at 5 nA with the full relations gives W8 = 4.75 um, i_f7 = 1.18 and
i_f8 = 0.082 (section Sizing by the tool; an earlier version of this note gave 1.16, which does not
carry 2I through MN7). Relation (11) alone would put VY several millivolts off, because MN7 is near
i_f7 = 1.

Level-shift pair. MN3 and MN4 are stacks of two 8 um by 20 um segments, I_S = 51.3 nA, so each sits at
i = 0.10, in weak inversion.

Mirrors. MP1 to MP4 and each of the two MPO units are stacks of two 8 um by 20 um pfet segments,
I_S = 15.2 nA and i = 0.33 at 5 nA. The two MPO units give the output gain of two.

Supply. Six branches carry I (MP1 to MP4 and two MPO units), so the predicted supply current is
30 nA plus the start-up branch.

Every device longer than 20 um is a series stack of equal segments of 20 um, because the kit's
g5v0d10v5 models stop at L = 20.2 um.

Sizing by the tool
------------------

``nutbias size --topology symmetric --current 5n --gain 2 --alpha 4 --if1 17.6 --mn7-series 1``
first plans the cell with the relations of this page, one parameter row per geometry. Planned from
``tests/cases/params_tt.csv``, which holds the sweep values above (``nutbias.size.plan`` with
``--params tests/cases/params_tt.csv``), the mirrors, the level-shift pair and SCM1 come out as in the
design file. With MN1 and MN2 at twelve and eight segments the levels are i_f2 = 4.388 and
i_f1 = 17.55, and VX = 75.10 mV. SCM2, solved with the full relations for VY = VX with one 1 um by
20 um MN7, asks for i_f7 = 1.179 and i_f8 = 0.0824. The command then lands the plan on its request
with the running-point model (section Landing on the request below), which needs the per-corner
tables, and its landed output is committed as ``tests/cases/size_symmetric_first.toml``.

The hand calculation's i_f7 = 1.16 was a slip. MN7 carries 2I, so i_f7 - i_f8 = 10 nA / 9.12 nA =
1.097, whereas 1.16 - 0.08 would give only 9.85 nA.

Matched groups in whole units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand calculation drew MN8 as one 4.75 um segment beside the 1 um MN7, and the design file keeps
the 6.3 um that the simulation below asked for. Two unlike single segments cannot share a centroid,
and rounding the ratio afterwards moves the current, so the tool sizes every matched group in whole
units of one shared segment from the start: the mirrors (MP1 to MP4 and the output units), MN3 and
MN4, MN1 and MN2, and MN7 and MN8. A unit is one parallel copy of the group's series stack, so MN8 is
a count of MN7's stacks in parallel, rounded to the nearest whole count (6.49 gives 6 and 6.51 gives
7). SCM1's two devices take the segment length that serves both within 5 % with the fewest segments.
``nutbias size`` refuses to write a design file where a group is not drawn from one segment.
tests/test_size.py plans the prediction check's twelve points at all 15 corner and temperature
points of the per-corner table and finds every group whole, and the prediction check lands the
twelve at tt and 27 C through the same refusal.

The rounding is part of the solution. With the rounded units the tool solves its own loop again
(SCM1's VX against SCM2's VY, MN3 and MN4 equal and the mirrors ideal) and prints how far the
running current moves from the unrounded point. Here S8/S7 = 6.657 is asked for. Seven 1/20 segments
lift VY by 1.215 mV and put the loop at 5.308 nA, +6.2 %. A hand calculation agrees: SCM1 lifts VX
by 1/(13) = 25.7 mV and SCM2 lifts VY by 5.6 mV per unit of ln I, so the move is exp(1.215/20.1) - 1
= +6.2 % (tests/test_topology.py). A finer unit of MN8 needs more units of MN7, so the tool tries
MN7 in up to four parallel units, each with MN8 rounded to whole units against it, and keeps the pair
whose loop lands within 2 % with the shortest series stack and then the fewest segments, or else the
pair that lands closest. Where MN7 was given as a stack (``--mn7-series``), only k parallel copies of
k times that stack are tried, which keep its aspect ratio. Here k = 3 lands: MN7 is three stacks of
three 1/20 segments and MN8 twenty such stacks (S8/S7 = 6.667), and the loop runs at 5.009 nA,
+0.17 %. Where MN7 is sized from i_f7, every segment length of its width is tried with the series
count that comes within 10 % of the aspect ratio asked for, and no MN7 stack is longer than ten
segments. A long stack of short segments costs headroom when cold: in a trial run of the prediction
check (``python -m nutbias.predict check`` on an interim sizer, not committed), MN7 of symmetric_if10 as three stacks of 24 n1l2 segments put the simulated knee at 1.77 V at
ss and -40 C, where the earlier eight segments gave 1.30 V. A cell that lands no closer than 2 % is
written with a warning and its move (at alpha 3 and i_f1 = 3 on this table, 1.469 rounds to 1.5
with every split and the loop runs 8 % high). The sheet current is now the same in
both SCM2 devices, so i_f7/i_f8 = 1 + 2 S8/S7 = 14.3, where the 4.75 um segment of the wider row gave
14.3 against 10.5.

Widths between the rows of the table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A segment width that the table does not hold, such as ``--width-scm 2.83``, is read between the two
rows of the same length that bracket it. I_SH, n, VT0 and the factor on phit are taken linear in
1/W, which holds a fixed narrow-width offset, and the whole group shares the segment. The reading is
refused where one linear in W differs from it by more than 2 % of I_SH, which flags a span where the
width dependence is strongly curved (3 um between the 1 and 6.3 um rows of the first table differs
by 12.6 %), and a width outside the rows held is refused too. The only width that the per-corner
table holds between grid rows, 6.3 um at L = 20 um, checks the reading against the kit: read from the
4 and 8 um rows it comes within 1.92 % in I_SH (fs, -40 C, gate rows), 0.3 % in n, 1.1 mV in VT0
and 0.2 % in the factor on phit at all 15 corner and temperature points and by both methods
(tests/test_params.py). The bins of the kit's models leave I_SH of the wide rows up and down by
about 2 % from one width to the next, which the spread of the two readings does not see, so that is
the error to expect between rows. The running-point model (``nutbias.loop``, ``nutbias predict``)
reads such a segment the same way: its main row, its rows of the level table and its stack current
share are each read at the same inversion level in the two rows around it and taken in 1/W between
them. The model applies no 2 % test at the other places, so a width that the sizer took at its own
place is predicted at all 15 points. At ss and -40 C the 1 and 2 um source rows of L = 20 um in
data/g5v0d10v5.csv differ by 18.6 % in I_SH, where the two readings part by up to 3.2 % near 1.4 um
(0.17 times that difference). Only two rows within a factor of two in width are read between.

The supply estimate of Section V of "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology"
takes the two leftmost branches. The diode MP1 over MN3 needs VSG + VDSsat + VX = 0.979 + 0.105 +
0.075 = 1.159 V, and MP3 over SCM1 needs VSDsat + VG1 = 0.107 + 1.074 = 1.181 V, so SCM1 sets the
estimate at tt and 27 C. The paper's first-order form (12.b) puts every saturation voltage and VX at
100 mV and the gate voltages at their thresholds, which gives max(|VT0P|, VT0N) + 200 mV = 1.31 V on
the PMOS branch. For our devices that form misplaces both branches. MP1 at i = 0.33 sits 136 mV below
|VT0P|, and i_f1 = 17.6 with n = 2.04 lifts G1 186 mV above VT0N. The budget's VDDmin is taken at sf
and fs at -40 C, which needs the per-corner table.

The simple cell is planned the same way. ``nutbias size --topology simple --current 5n --gain 2 --k 4
--if1 10`` plans MN3 as four stacks of MN4, VX = phit ln 4 = 35.86 mV, and picks the pair of SCM1
stacks near the ideal sizes with the fewest segments that keeps the current of (14.a) within 2 %.
The landed file is ``tests/cases/size_simple_k4.toml``. ``make bench-size`` times the command in five fresh processes for each cell. At bce43a6, pinned
to one core, a run took 1.92 s (symmetric) and 2.21 s (simple) at the median and 2.54 s at the most
(``data/bench_size.txt``). The plan, the landing and the file text took 0.66 and 1.02 s of that, and the
rest went to the interpreter's start, the imports and the first parse of the tables. That is over the
goal of 1 s, and the target exits non-zero. The locked list of open items holds no row for it, so the
miss is written here and in the design review (row L5).

With the per-corner table
~~~~~~~~~~~~~~~~~~~~~~~~~

The same command with ``--params data/g5v0d10v5.csv`` sizes from the extracted rows at tt and 27 C:
the SCM devices take the source-sweep rows with their factor k on phit (1.3875 for n1l20) and the
other devices the gate-sweep rows (Device parameters from the kit's models). It gives
MN1 and MN2 of 13 and 9 n1l20 segments (alpha = 3.89), MN3 and MN4 of two n8l20 segments, mirrors of
seven 8 um by 5 um segments, and SCM2 from n1l20 stacks of two, two of them for MN7 and thirteen for
MN8 (S8/S7 = 6.5 against 6.548 asked). VX comes out at 103.1 mV, because k lifts the SCM voltage,
against 74.3 mV for the same levels without k. The tool's own loop puts the rounded cell at
4.956 nA, -0.88 % from the target, and the loop of the written design (``nutbias.loop`` with the same
rows) finds the same current to within 0.02 %, which tests/test_loop.py holds.

The present design file, solved by ``nutbias.loop`` with these rows, gives 16.08 nA of output current
at tt and 27 C against 12.27 nA on the schematic, 31 % high, where the first table reads 40 % high
(``nutbias.loop.solve`` on the rows of tt and 27 C, a run by hand, not committed).
A likely cause of the part that is left is MN1's triode side (Device parameters from the kit's models,
section The SCM test of the two methods). We keep the design file as it is until the prediction
check of the next step has measured the tool against ngspice at more points.
That check (Predictions of the tool against ngspice) now puts three tool-sized symmetric cells
within 20 % of ngspice in current, and the simple cells 12 to 70 % below it.

Landing on the request
~~~~~~~~~~~~~~~~~~~~~~

The plan from one parameter row per geometry put the prediction check's twelve cells, each asking for
10 nA of output, at 8.69 to 37.91 nA in the running-point model, and ngspice agreed with the model
within a few percent (the check's run at 8e6d50a). In this kit VX of the simple cell is about
1.46 phit ln K rather than phit ln K, and every level moves with it, so no rescale of the plan lands.
``nutbias size`` therefore lands each plan with the model of ``nutbias predict`` at its sizing place
(``--corner``, ``--temp`` and ``--vdd``, tt, 27 C and 3.3 V unless given), each device read at its own
level from the five per-corner tables. The convergence test is the predicted output, gain times the
core current, within 2 % of the request. Where no candidate lands, the command says why and writes
nothing.

Two choices move the output. SCM1's aspect ratio scales it, and the free ratio sets the levels at
which it runs: S2/S1 of SCM1 in the simple cell, where K is given, and S8/S7 of SCM2 in the symmetric
cell, where alpha and i_f7 are given.

SCM1 is drawn as a small pair of whole counts, MN1 of u1 parallel stacks of s1 segments and MN2 of u2
stacks of s2, with at most four units and twelve segments in series before the scale, and the fewest
segments for each ratio. Alpha = 3 gives one segment each, and alpha = 4 gives two and three single
segments in parallel. The segment is 20 um long. The coarse scale multiplies the series count (or the
units) of both devices by one whole number, so alpha holds. The fine step is the width of the shared
segment between the 1 and 2 um rows of the table, rounded to the 5 nm grid. In the fourth review round
the model agreed with ngspice within 2 % at 1.11 to 1.4 um and missed by 6 to 9 % at 0.76 to 0.80 um,
where the kit changes bin, so the width stays in that band. The output goes as W to a power of 1.1 to
3, so a pass that scales the width by the error diverges for the steeper cells, and the width is a
bracketed root in ln W instead. Each pass steps the width by the power that its last two points show,
2 % past the estimate, until the request is bracketed, and brentq finishes inside the bracket. Where
the step would leave the band, the coarse scale that brings the width back into it with the fewest
segments is taken. A request that needs SCM1 narrower than 1 um at the longest stack that the stack
current table holds, or wider than 2 um at 400 segments, fails and names the width it needed.

The search runs on the loop alone, times the gain of the drain terms from the last full evaluation,
and each landing is then checked with the drain terms at the sizing supply. It searches again while
that full output is more than 0.5 % off, at most three times.

The free ratio is searched among whole-unit candidates near the plan's: for SCM2 the MN7 stacks of
the plan's segment described above, each with MN8 from a quarter to four times the plan's count of
units, and for the simple cell every small SCM1 pair. The plan's relations give each candidate the
i_f1 at which it would run, its key. The first candidate landed is the one whose key lies nearest the
asked i_f1. The next is found by a secant of ln(key) against ln(running i_f1) through the two
landings nearest the asked level, or between the two that bracket it once there are such, with at
most six landings. The landed candidate whose running i_f1 lies nearest the asked one is written. The
command prints the asked and running levels side by side, the first plan's output in the model, the
passes of the model and the time, and the design file holds the same in its ``[landing]`` table.

Budget of the first sizing
--------------------------

``python -m nutbias.budget design/sbcs_symmetric.toml tests/cases/params_tt.csv`` analyses the cell
as it is drawn. ``nutbias.loop`` finds its running point with the relations above, and the budget
adds the supply current, the mismatch, the supply estimate, the node charge times and the area. Its
output is committed as ``data/budget_first_sizing.txt``. Every figure uses the one tt table, so a
temperature moves only phit, and the per-corner extraction must replace it before the figures speak
for sf and fs.

========================== ==================== =============================================
Figure                     Budget               Simulation
========================== ==================== =============================================
output, tt, 27 C           17.15 nA             12.27 nA (schematic, below)
sigma/mean, -40 C          0.0517               0.0370 (signoff run, extracted, tt, 40 samples)
sigma/mean, 27 C           0.0401               0.0309 (signoff run, extracted, tt, 40 samples)
VDDmin, 27 C               1.267 V (g1 stack)   not simulated yet
slowest node, -40 C        vbn, 224.8 us        startup_ramp at most 9.74 us (signoff run)
area                       39,402 um2           39,402.2 um2 (the layout the factor comes from)
========================== ==================== =============================================

The loop reads 40 % high, as the hand calculation did, and the mismatch 40 % and 30 % high. The
three largest terms at -40 C are MP1 (0.031), MN7 (0.027) and MP2 (0.022); on the first sizing, with
MN7 and MN8 one unit each, MN7 led with 0.046 (section SCM2 in whole units for the mismatch row
below). On the first sizing the whole-loop sensitivity to MN3's threshold was 1.32 times (13) alone,
because VY moves with the current while MN7 sits near i_f7 = 1 (design review, case 8;
``data/budget_first_sizing.txt`` at 0ed6174).

The charge time of a node counts only the gate capacitance on it. vbp carries the six mirror stacks
(5.6 pF) and is pulled down by MN3 and by the start-up device MS1, taken with its gate at 2.2 V
(243 uA from the ACM relations), so it takes well under a microsecond. Without the start-up branch
MN3 alone would need 678 us, over the 400 us that the budget allows one node, and the budget rejects
such a cell (tests/test_budget.py). The supply estimate here uses the running point of the loop, so
it is 86 mV above the 1.181 V of the sizing step, which takes the target levels.

Simulation against the hand calculation
---------------------------------------

The hand-sized cell (W8 = 4.75 um, which the tool also gave before it drew SCM2 in whole units) gives 6.84 nA
of output current at tt, 27 C and 3.3 V on the schematic, 32 % below the 10 nA target
(``data/dc_hand_sizing_schematic.csv``, which names its run). The kit's thick-oxide models move the
current less with the source voltage than the ACM's factor 1/phit, the same effect as the varying
slope factor above, so the SCM voltages that the gate-sweep values predict are too low. We therefore
widened MN8 to 6.3 um, which raises VY and the loop current. The output was then 9.45 nA at tt and
27 C. The per-corner extraction and the prediction check of the later steps must close this gap in
the tool itself. The design file has since drawn SCM2 in whole units of these two segments for the
mismatch row, which lifts the output further (section SCM2 in whole units for the mismatch row).

Output and supply current of the present design at 3.3 V, from ``signoff sim signoff/nutbias.toml
dc --schematic --corner tt,ss,ff,sf,fs --at temp=-40,27,85 --samples 0`` (schematic) and from the
full ``signoff run signoff/nutbias.toml`` of the present layout, which simulates the netlist that
Magic extracts from the layout with wire resistance and capacitance (spec/table.md and
spec/values.csv of that run). The two agree to within 0.02 nA at every point:

====== ======================== ======================== =========================
Corner iout -40 / 27 / 85 C,    iout -40 / 27 / 85 C,    isupply -40 / 27 / 85 C,
       schematic (nA)           extracted (nA)           extracted (nA)
====== ======================== ======================== =========================
tt     11.50 / 12.27 / 12.20    11.50 / 12.26 / 12.21    36.0 / 39.3 / 46.3
ss     12.12 / 12.79 / 12.67    12.12 / 12.78 / 12.68    38.0 / 40.3 / 43.7
ff     10.84 / 11.71 / 11.70    10.84 / 11.70 / 11.71    34.0 / 39.0 / 52.3
sf     9.46 / 10.48 / 10.61     9.46 / 10.48 / 10.63     30.1 / 36.9 / 54.6
fs     13.75 / 14.18 / 13.89    13.74 / 14.17 / 13.90    42.7 / 44.1 / 46.0
====== ======================== ======================== =========================

The corners ss_rc_high and ff_rc_low give the same figures as ss and ff, since wire resistance and
capacitance do not move a DC current. The output current row (5 to 20 nA) and the supply current
row (at most 60 nA) are met at all 21 points after extraction. The supply current rises steeply at
85 C because the native devices of the start-up branch (below) pass more current when hot.

SCM2 in whole units for the mismatch row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch row holds at tt, ss and ff, from -40 to 85 C, and the output's sensitivity to the
threshold of a weak-inversion device grows as 1/(n phit) when cold. With MN7 and MN8 one segment
each, the budget put MN7 first at -40 C (0.046 of a total of 0.0736, against 0.038 for MP1 and
0.029 for MP2), and after extraction signoff's 40 fixed-seed samples gave 0.0648, 0.0612 and 0.0689
at tt, ss and ff at -40 C, over the limit of 0.06 (a signoff sim run of the layout before this
change). A threshold spread falls only with gate area, and SCM2's segments are already as long as
the kit's models reach, so the design file now draws MN7 as two parallel units of its 1 um by 20 um
segment and MN8 as three units of its 6.3 um by 20 um segment. Two units of MN8 would keep
S8/S7 = 6.3; the third (S8/S7 = 9.45) lifts VY and the current, to 12.27 nA at tt and 27 C on the
schematic against 9.45 nA with one unit each, and the slope at 2.2 V falls with it (Testbenches of
the symmetric reference, section Results after extraction). The hand estimate puts i_f7 at 0.98
(``data/fault_estimates.txt``), against 1.59 with one unit each (the same table at 30382fe). All five units fit in the first NMOS row beside MN3, MN4 and their
dummies, so the cell did not grow (Layout of the symmetric reference). The higher current costs
supply current: 54.6 nA at sf, 85 C and 3.3 V, under the row's 60 nA, and 61.9 nA at 3.6 V, where
no row holds it (the start-up sweep's operating points on the schematic).

After extraction, over signoff's 40 fixed-seed samples, sigma/mean is:

====== ======== ======== ========
Corner -40 C    27 C     85 C
====== ======== ======== ========
tt     0.0370   0.0309   0.0284
ss     0.0354   0.0297   0.0272
ff     0.0388   0.0323   0.0298
====== ======== ======== ========

so the row is met at every point, with 0.0388 at ff and -40 C the worst (the full ``signoff run``
above). The extracted devices are numbered by the layout, so the draw changes with every layout
change. On the schematic, where devices keep their names, ``signoff sim signoff/nutbias.toml dc --schematic
--corner tt --samples 40 --at temp=-40 --seed N`` for N = 1 to 5 gave 0.0465, 0.0328, 0.0379,
0.0441 and 0.0388, a mean of 0.040 (runs by hand on the present design, not committed), where the core with one unit each of MN7 and MN8 gave 0.0604,
0.0520, 0.0545, 0.0687 and 0.0564, a mean of 0.058 (runs of that earlier design with the same
command). The largest of the five draws of the present design is 0.047, under the limit.

Design faults
-------------

The two design faults of signoff/nutbias.toml must fail the specification's output current row (5
to 20 nA at 3.3 V). half_scm_width builds MN1 from 0.5 um segments in place of 1 um, and
double_pmos_mirror gives MP1 a second parallel stack. We also looked at the other mirror devices:
MP2, MP3 or MP4 doubled (a second stack) and MP3 or MP4 at half width (4 um segments).

The hand prediction comes from ``doc/fault_estimates.py``, which solves the loop with the relations
above through ``nutbias.loop``. Each mirror branch carries its W/L ratio to MP1 times the diode current, so a mirror fault
changes the current ratio inside an SCM (MP3 doubled puts 2I into MN2 and 3I into MN1). SCM1 and
SCM2 are solved with (7) to (9) at their own currents, with the I_SH of each device's own segment.
MN3 and MN4 share their gate, so VX - VY = phit (F(i4) - F(i3)), which is phit ln(I4/I3) in weak
inversion for equal devices (phit, not n phit, because the gate is common). brentq finds the
core current, and the script fails unless the loop has exactly one root between 1 pA and 10 uA (or
the lower current at which a device would reach an inversion level of 10^4). The
0.5 um segment is fitted like the others from its own deck, ``python -m nutbias.extract
data/acm_tt_faults.spice data/acm_tt_faults.csv``, and gives I_SH = 186.4 nA. Its VT0 is 11 mV below
that of the 1 um segment, which (7) to (9) leave out because they give both devices of an SCM one
pinch-off voltage. The table is ``data/fault_estimates.txt``, written by ``.venv/bin/python
doc/fault_estimates.py data/fault_estimates.txt``.

The schematic figures come from a scratch copy of the project for each case, with the fault patch
applied or the design file edited (a second parallel stack, or MP3 or MP4 on a 4 um by 20 um pfet
segment), then the schematic and netlist steps of ``make netlists`` and ``signoff sim -j 1
--samples 0 signoff/nutbias.toml dc --schematic --corner tt,ss,ff,sf,fs --at temp=-40,27,85``, 15
points for each case, of which the tt, 27 C column is one. The copies hold the present design file,
and the nominal case is that file unchanged. The figures were read from each run's spec/values.csv
by a short script of this step, not committed.

=================== ========== ========== ============ ============ ======================= ==============
Case                Hand (nA)  Hand ratio Sim tt 27 C  Sim ratio    Sim, 15 points (nA)     Points outside
=================== ========== ========== ============ ============ ======================= ==============
nominal             17.15      1.000      12.27        1.000        9.46 to 14.18           none
half_scm_width      4.16       0.243      3.69         0.301        3.03 to 3.94            15 of 15
double_pmos_mirror  3.14       0.183      2.60         0.212        1.16 to 3.74            15 of 15
MP2 doubled         45.10      2.629      26.10        2.127        20.91 to 29.30          15 of 15
MP3 doubled         14.28      0.832      9.89         0.807        7.77 to 11.33           none
MP4 doubled         14.32      0.835      10.12        0.825        7.56 to 11.93           none
MP3 at half width   15.88      0.926      12.52        1.021        9.60 to 14.61           none
MP4 at half width   22.55      1.315      14.42        1.176        10.92 to 16.55          none
=================== ========== ========== ============ ============ ======================= ==============

The nominal case comes out 28 % below the hand calculation (12.27 nA against 17.15 nA), so the
absolute hand figures read high. Compare the ratios to the predicted nominal instead. The hand model
overstates the moves of half_scm_width and of MP2 doubled (0.243 against 0.301, 2.63 against 2.13),
which fits the kit's weaker dependence of the current on the source voltage noted above. For MP3 at
half width it predicts a 7 % drop where the schematic shows a 2 % rise. We have not traced that case
further.

Both named faults fail the row at all 15 points and stay below 4.0 nA. Doubling MP1 halves the
current of MN4 against MN3, which asks for X 18 mV (phit ln 2) below Y, and it also halves the output
gain. Halving MN1 raises alpha from 4 to 7, so SCM1 reaches VY at a far lower current. MP2 doubled
is caught at every point (20.91 nA at least). The row cannot catch the MP3 and MP4 cases at any
corner or temperature. These two mirrors only set the current ratio inside SCM1 or SCM2, and an SCM
voltage depends on that ratio through a logarithm, so a factor of two in either mirror moves the
output by up to about 20 % on the schematic. The faulty cells span 7.56 to 16.55 nA over the corners
and temperatures, and the good one 9.46 to 14.18 nA, so no window on the output current alone can
separate them.

The two start-up faults, no_startup and no_startup_release, take the whole start-up branch out.
The loop then keeps its solution at zero current, which the relations above do not see, and the
hand prediction is an output of leakage alone, far under 1 nA, after the ramp and after the release.
In the whole signoff run that added the startup testbench (Testbenches of the symmetric reference)
the extracted cell under this fault ended both windows at 0.0024 to 0.0047 nA at every corner,
temperature and supply, so startup_final and startup_release both fail as they must.
The patches of both faults are written by tests/faults/no_startup.py from the design file and the
row plan of the layout, and tests/test_fault_patches.py fails when a committed patch differs from
its output.

Start-up branch
---------------

The loop also has a solution at zero current. The branch has sixteen devices in five groups.

The trigger:

- MS6, a native nfet (sky130_fd_pr__nfet_05v0_nvt, 10 um by 4 um) with gate and source at vss,
  limits the branch current;
- MS5, a native nfet of 1 um by 20 um, sits above MS6 with its gate on su and feeds the
  diode-connected pfet MS3 (2 um by 2 um);
- MS4, two units of the same pfet as MS3, copies twice the diode current into node su;
- MS1, an nfet of 2 um by 2 um from vbp to vss with its gate on su, pulls vbp down while su is up.

The current sense, which holds su down only while the core runs:

- MS2, an nfet of 2 um by 0.5 um with its gate on vbn, in series with MS8, an nfet of the same size
  with its gate on sd, pulls su down;
- MS7, a pfet of 1 um by 20 um with its gate on vbp, copies the current of MP1 into sd and keeps MS8
  on while that current flows.

The edge sense, which turns MS8 off when vbp rises towards vdd:

- MS12, an nfet of 8 um by 20 um with drain and source on sk, is a capacitor from vbp onto sk;
- MS13, a diode-connected nfet of 2 um by 2 um, takes the charge of sk, and MS14, an nfet of the same
  size with its gate on sk, copies that current out of sd;
- MS15, four nfet segments of 1 um by 20 um from vdd to sk with their gate on vbn, lifts sk back after
  vbp falls, so that the next rise of vbp starts from the same level.

The lag sense, which catches a core current that runs ahead of SCM1's gate g1:

- MS9, four pfet segments of 1 um by 20 um with their gate on vbp, copies the core current into sg;
- MS10, an nfet of 1 um by 20 um with its gate on g1, pulls sg down once g1 has reached the voltage
  that the core current asks of MN2;
- MS11, an nfet of 2 um by 2 um from vbp to vss with its gate on sg, pulls vbp down while sg is up.

The supply-edge sense, which pushes from the first microseconds of every supply ramp:

- MS16, an nfet of 8 um by 20 um with drain and source on sg and its gate on vdd, is a capacitor from
  vdd onto sg: about 475 fF of gate oxide in inversion (160 um2 at the kit's 2.97 fF/um2), against
  71.9 fF of wiring on sg (20.3 fF to vss, 18.5 fF to sd, 13.7 fF to vbp, 10.6 fF to sk, 5.6 fF to
  vdd, in the wired netlist of the whole signoff run of the present design).

While the core runs, sd sits at vdd, MS8 is fully on, and su sits at most 0.54 mV above vss (sf,
85 C, 3.6 V, ``data/startup_sweep_extracted.txt``). MS5 then passes only its own current at zero
gate-source voltage, which MS4 doubles into MS2. sg sits under 1 mV, because MS10 at the running g1
sinks far more than MS9 gives: 100 to 210 times on the core with one unit each of MN7 and MN8 (an
operating point of the schematic with copies of MS9 and MS10 outside the cell, at every corner and
temperature at 2.2 and 3.6 V, a run by hand through ``signoff sim``, not repeated on the present
core).

When the core current stops, vbp rises towards vdd whatever voltage vbn holds: when the supply comes
back after an interruption, vbp comes up with it, and when the core is held, vbp is held there. MS7
then passes nothing, the rise couples through MS12 onto sk, and MS14 takes the charge of sd, so MS8
turns off and MS2 can no longer hold su, even with vbn at its running value. su rises, MS5 passes
exponentially more, MS4 lifts su faster still, and the current grows until MS6 limits it. The node
thus has to climb only a few n phit by its small seed current before it runs away, instead of the
whole threshold of MS1. su lifts the gate of MS1, which pulls vbp down and turns on MP1 and the
mirrors; MS7 then lifts sd, and once vbn reaches its running value (0.740 to 1.013 V over the
corners and temperatures at 3.3 V), MS2 and MS8 sink far more than MS4 gives, su falls, MS5 returns
to its seed current and MS1 is off. After a short interruption the core can come back with its
current well ahead of g1, whose large gate lost its charge while the supply was off; MS9 then gives
more than MS10 sinks, sg rises and MS11 pulls vbp down until g1 has caught up.

A supply that returns after an interruption can find sd, sk, vbn and g1 still charged from before
it, and at ss and -40 C the seed lifts su only slowly against the 71.0 fF that su carries in the
drawn cell (the wired netlist of the whole signoff run of the present design). MS16 therefore acts on sg directly: once the supply exceeds the threshold of its
channel, each rise of vdd couples onto sg, so MS11 pulls vbp down during the 10 us ramp itself.
sg then stays up until g1 has caught up with the core current that MS11 drives, and only then does
MS10 pull it down. The lift of sg is a share of the supply's rise, so the push depends on how far
the supply fell. On the extracted cell at ss, -40 C, with a 2.2 V supply that dips from its running
point for 1.2 ms and returns in 10 us, the return takes 9.6 to 11.5 us from dips to 0.6 to 0.9 V,
and 2.7 us from a dip to 1.2 V. From dips to 0.95, 1.0, 1.05 and 1.1 V, rises of 1.25 V and less,
the return takes 179.8, 305.8, 244.1 and 98.6 us (``signoff sim signoff/nutbias.toml
startup_return`` at ss, -40 C, 2.2 V, ``running=1`` and ``toff=1.2m``, one run for each level, on
the present design). After the dip to 0.8 V sg reaches 0.98 V and MS11 drives the output to 493 nA
before it settles. After the dip to 1.0 V sg reaches only 0.80 V, too little for MS11 at this
corner, and the output stands at 5.6 nA of its 11.1 nA at the end of the ramp, from where the core
climbs on its own loop (the decks that ``signoff sim`` wrote for these two points, run again in
ngspice with signoff's own init file and probes on sg and the output). At -40 C over
every corner, with the supply at 0.95 to 1.05 V for 1.2 or 3 ms, the slowest return is 334.9 us,
at ss after 3 ms at 1.0 V (the same command over the corners). MS16 has no DC path, so it leaves
the operating point, the residual and the latch margin as they were.

The sensing cost about 1.2 nA of supply current on the core with one unit each of MN7 and MN8: 30.67
nA at tt, 27 C and 3.3 V against 29.46 nA before it was added, and 47.05 nA against 45.76 nA at sf,
85 C (``data/startup_sweep_extracted.txt`` at 3563843 and at a0afe39). The su, vbn and supply
figures of the present design are operating points of the start-up sweep below.

Sweep and latch check
~~~~~~~~~~~~~~~~~~~~~

Two design-time scripts back the start-up branch. ``tb/startup_sweep.py`` takes operating points and
start-up transients, and ``tb/startup_latch.py`` measures the latch margin. Neither is a signoff
row, but each holds its own limits and exits with status 1 past any of them, with a line that names
the corner, temperature, supply and figure (for example ``FAIL: t90 after the ramp 4000.0 us at fs,
-40 C, 2.2 V, over the limit of 1000 us``). A run that fails, a log that does not parse or a missing
run is an error and writes no table.

Both build their corners exactly as signoff does. Each is a command bench in
signoff/nutbias.toml (startup_sweep_dc, startup_sweep_tran and startup_latch) whose decks include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and no row names them, so ``signoff run`` leaves them out. The
scripts drive them through ``signoff sim`` for tt, ss, ff, sf and fs at -40, 27 and 85 C, for
example ``signoff sim signoff/nutbias.toml startup_sweep_tran --corner tt,ss,ff,sf,fs --at
temp=-40,27,85 --at vdd=2.2,3.3``, and read the figures from each run's command.log. The extracted
netlist is the default, and ``--schematic`` selects the schematic. The benches therefore get
signoff's model files, corner files and .spiceinit.

=================== ========================== ============ =========================================
Script              Figure                     Supplies     Limit
=================== ========================== ============ =========================================
startup_sweep.py    t90 after each event       2.2, 3.3 V   at most 1000 us
startup_sweep.py    t90 after held-vbn release 2.2, 3.3 V   at most 1000 us at vbn = 0.6, 0.75, 0.9 V
startup_sweep.py    final current, each event  2.2, 3.3 V   5 to 20 nA
startup_sweep.py    MS1 current from vbp       3.3, 3.6 V   at most 50 pA in magnitude
startup_latch.py    least ratio MS2 / MS4      3.6 V        at least 2 at every forced su
both                iout and isupply, 2 points             within 0.1 % of signoff's dc testbench
=================== ========================== ============ =========================================

As a check of the corners, each script runs signoff's own dc testbench at one ss and one ff point
(``signoff sim --samples 0 signoff/nutbias.toml dc --corner ss --at temp=-40 --at vdd=3.3``, and ff
at 85 C) and fails if its own operating point differs by more than 0.1 %. The latch check does the
same at 3.6 V with su left free. In the committed tables:

================================= ====================== ====================== ======================
Table                             Point                  iout, script / dc (nA) isupply, script / dc
================================= ====================== ====================== ======================
startup_sweep_extracted.txt       ss, -40 C, 3.3 V       12.11955 / 12.11950    38.00625 / 38.00630
startup_sweep_extracted.txt       ff, 85 C, 3.3 V        11.70383 / 11.70380    52.24700 / 52.24700
startup_sweep_schematic.txt       ss, -40 C, 3.3 V       12.12422 / 12.12420    38.02157 / 38.02160
startup_sweep_schematic.txt       ff, 85 C, 3.3 V        11.69514 / 11.69520    52.21738 / 52.21760
startup_latch_extracted.txt       ss, -40 C, 3.6 V       12.39132 / 12.39130    38.77338 / 38.77340
startup_latch_extracted.txt       ff, 85 C, 3.6 V        11.94202 / 11.94140    58.29536 / 58.29680
================================= ====================== ====================== ======================

The schematic tables agree to within 0.001 % at every point. The largest difference is 0.005 %, on
the extracted netlist of the latch check at ff and 85 C, where our decks run with reltol = 1e-4 and
the dc testbench with ngspice's default.

The sweep's held-vbn releases follow its release from vbn at vss in the same transient: at 9, 14
and 19 ms the switches hold vbp at vdd and vbn at 0.6, 0.75 and 0.9 V through 1 kohm for 1 ms, and
each release is given 4 ms. Each hold therefore starts from the state that the window before it
left. Two of these releases miss their limit on the extracted netlist, both at fs, -40 C and 2.2 V:
1633.6 us after the hold at 0.75 V and 2645.9 us after the hold at 0.9 V. There the seed lifts su
too slowly once the hold follows a restart that came a few milliseconds earlier. Both stand in
``LISTED_MISSES`` of tb/startup_sweep.py, which prints them as listed misses and fails the sweep if
either meets its limit, so the list has to shrink when they are met. The schematic meets every
held-vbn release within 0.2 us.

Both scripts run in ``make test`` on the extracted netlist (``make startup-sweep`` and ``make
startup-latch``, after ``make startup-check``) and write their tables into build/. The sweep's
transient runs for 24 ms. The committed tables in data/ are written by the same scripts by hand, for
example ``python3 tb/startup_sweep.py run data/startup_sweep_schematic.txt --schematic``.

Latch margin
~~~~~~~~~~~~

Because MS5 regenerates, the branch could also rest with su part way up while the core runs, if MS2
at the running vbn sinks less than MS4 gives there. The first regenerative version (MS6 10 um by
2 um, MS2 2 um by 2 um, MS1 0.42 um by 2 um) did: its full signoff run gave a sigma/mean of 0.103 at
tt and 85 C, and ``signoff sim signoff/nutbias.toml dc --corner tt --samples 40 --at temp=85`` showed
3 of the 40 samples settled with 570 to 670 nA of supply current. A longer MS6 (less current at its
limit), a wider MS1 (which raises vbn sooner when su rises) and the short MS2 removed that state.
The latch check below rejects that version. In a scratch copy of the project with
tests/cases/design_first_regenerative.toml in place of the design file, ``make netlists`` and then
``python3 tb/startup_latch.py run OUT --schematic`` exit with status 1. The least ratio is 0.44 (ff,
85 C, su = 0.4 V), 0.46 at sf and 85 C, and 7 of the 15 corner and temperature points fall under the
margin.

``tb/startup_latch.py`` forces su from 0.1 to 0.8 V with the core and MS1 still in the loop, splits
the drains of MS2 and MS4 onto their own sources at the same voltage, and takes the ratio of their
currents at 3.6 V. It finds MS2 and the MS4 units by their nets, not by their names (MS2 is the nfet
with its gate on vbn and a channel terminal on su, the MS4 units the pfets with their gate on sa and
a channel terminal on su, where a net may be one of its extracted pieces), and it checks their count
against the design file. It therefore runs on the extracted netlist as well as on the schematic. MS8
sits below MS2, so the current taken at MS2's drain is that of the pair, with MS8's gate on sd as
the cell sets it. The least ratio is 7.21 on the extracted netlist and 7.32 on the schematic, both
at ff, 85 C and su = 0.3 V (``data/startup_latch_extracted.txt``, ``data/startup_latch_schematic.txt``).
Every corner has its least ratio at 85 C (7.21 to 9.47), and none at -40 C is below 689. The edge
sense takes part here: with su forced up, MS1 pulls vbp down and lifts vbn, and MS15, a follower
from vbn, lifts sk, so MS15 is kept weak (four segments) against what MS7 copies at that point. The currents are compared with
a hand calculation on a cell of resistors in tests/test_startup_latch.py.

The check fails below a ratio of 2. The factor covers what it does not simulate, the mismatch of MS2
against MS4, and model error. With the kit's A_VT of 8.2 mV um for the nfet and 12 mV um for the
pfet, MS2 (2 um by 0.5 um) has a threshold sigma of 8.2 mV, and the two MS4 units together (8 um2)
4.2 mV, or 7.3 mV against the diode MS3 (2 um by 2 um) that sets their gate. A threshold shift moves
a current by gm/ID times the shift, and gm/ID can't exceed its weak-inversion value 1/(n phit). With
the slope factors of the tt fits (2.214 for MS2's segment, 1.774 for the pfet) and phit at 85 C, that
is 14.6 /V for MS2 and 18.3 /V for MS4, so the sigma of ln(MS2 / MS4) is at most 0.18 with MS3
counted. Three sigma is then a factor of 1.72, and the margin of 2 leaves a further factor of 1.17
for model error beyond the five corners. At the least point the devices are in moderate inversion
(i_f near 2.1 for MS2 and 4.2 for each MS4 unit, from the ACM relations with the tt parameters), where
gm/ID is about 11 /V for both and three sigma is only a factor of 1.45. At -40 C the weak-inversion
gm/ID is 1.54 times higher and a ratio of 2 would hold only 2.5 sigma, but the ratios there are over
500. The 1.72 is recomputed from the design file in tests/test_startup_latch.py.

Residual and transients
~~~~~~~~~~~~~~~~~~~~~~~

Expected residual current into vbp and vbn. MS1 and MS11 are the start-up devices with a channel
terminal on vbp; MS7, MS9 and MS12 reach vbp only with their gates, MS2 and MS15 reach vbn only
with theirs, and MS16 has no channel current at DC, since its drain and source are both on sg. ``make startup-check`` (``nutbias/residual.py``) holds the current from vbp into the
branch and the current from the branch into vbn to the 50 pA limit at ff, 85 C and 3.6 V on the
schematic. It runs its own command bench through ``signoff sim signoff/nutbias.toml residual
--schematic --corner ff --at vdd=3.6 --at temp=85``, so the corner is built from signoff's own
header, and it moves every start-up terminal on vbp and on vbn onto a 0 V source of its own. In the
committed run (``data/startup_residual_schematic.txt``) the branch takes 15.97 pA from vbp and puts
0 pA into vbn, because the thick-oxide model gives no gate current. With MS1 as the only
pull-down on vbp, the same check gave 8.01 pA (``data/startup_residual_schematic.txt`` at a0afe39).

As a second simulation, the same bench compares the probed current with the output shift that it
causes. All its operating points run with reltol = 1e-6 and abstol = 1e-16. Without the start-up
devices, and held in the running state by a nodeset from the whole cell, the output falls from
11.933344 nA to 11.871476 nA, and a test current of 50 pA drawn from vbp lifts it to 12.064213 nA.
The residual implied by the shift is then 16.05 pA, 1.005 times the probed one, and the check fails
outside 0.8 to 1.25. The cell without start-up devices, run again from the node voltages of the test
run, moves the output by 4.2e-6 of that shift, so the shift is resolved.

Start-up in transient. The sweep ramps the supply from 0 to 2.2 V and to 3.3 V in 10 us, holds vbp
at vdd and vbn at vss through switches from 4 to 5 ms, releases them, and then releases the three
held-vbn states above. It takes t90 as the last upward crossing of 90 % of the larger of the final
current and 5 nA within 4 ms of each event (``nutbias/startup.py``, the rule of the design review,
case 13). The switches are ideal elements of this bench only. The t90 is compared with ngspice's own
measure of the last rise on one made-up waveform in the tests (tests/test_startup_sweep.py).
Results, from ``data/startup_sweep_schematic.txt`` and ``data/startup_sweep_extracted.txt``:

=========== ============================ ============================ ==============================
Netlist     longest t90 after the ramp   longest t90 after the        longest t90 after a held-vbn
                                         release                      release
=========== ============================ ============================ ==============================
schematic   9.2 us (tt, 85 C, 3.3 V)     0.2 us (ss, 85 C, 2.2 V)     0.2 us (ss, 85 C, 2.2 V)
extracted   9.7 us (fs, -40 C, 2.2 V)    2.0 us (fs, -40 C, 2.2 V)    2645.9 us (fs, -40 C, 2.2 V,
                                                                      listed miss)
=========== ============================ ============================ ==============================

Apart from the two listed misses, the cell starts after every event at every corner and temperature
at both supplies, on both netlists, and ends each window between 8.541 and 14.193 nA. These are
design-time figures. The rows themselves are judged by signoff on the startup and startup_return
testbenches (Testbenches of the symmetric reference). After a supply interruption, the extracted
cell returns within 10.52 us at worst (ss, -40 C, 2.2 V, 1.2 ms at 0.8 V) and ends between 8.54 and
14.19 nA, over the 210 points of the four supply interruption t90 rows (the whole ``signoff run`` of
the present design); dips that these rows do not hold take longer (section Start-up branch).
