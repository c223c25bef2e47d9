Predictions of the tool against ngspice
=======================================

The sizing tool is only worth using if its numbers hold in simulation, so ``make predict-check``
has the tool size twelve cells, predicts what each will do, and simulates them with the kit models.
Every cell is sized at tt and 27 C from data/g5v0d10v5.csv (the SCM devices from the source-sweep
rows with their factor k on phit, the others from the gate-sweep rows, as Device parameters from the
kit's models chooses) for a core current of 5 nA and an output gain of 2. The nine simple cells are
``nutbias size --topology simple --k K --if1 L`` for K = 2, 4 and 8 and L = 3, 10 and 30. The three
symmetric cells are ``nutbias size --topology symmetric --alpha 3 --if7 1 --if1 L`` for the same
levels. The mirrors sit at a level of 0.33 and MN3 and MN4 at 0.1 (the tool's defaults). At i_f1 = 3
the sizer refuses alpha = 4 (MN8 falls between table rows), and alpha = 5 with MN7 as one segment
gives a cell whose loop has no running point, so the symmetric cells take alpha = 3 and i_f7 = 1 at
every level.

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
data/g5v0d10v5_drain.csv and data/g5v0d10v5_stack.csv and phit at its temperature, and the
simulation runs under that place's corner header. build/predict/cells.txt gives each cell its places, and the bench runs the cells of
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
because their currents follow their sources. A source row describes the device at zero source
voltage, so a device is read at the level that its gate gives there: MN1 at its forward level, MN2 at
MN1's (they share the gate), MN3 and MN4 at the level of their shared gate, and SCM2 likewise. A first
solution with the main table's rows gives every level, each device is read again there, and the loop
is solved again until no level moves by more than 1e-5 from one pass to the next. A loop that does
not settle in 40 passes fails.

The two devices of an SCM stand at their own pinch-off voltages. At the shared gate VP1 - VP2
follows from the VT0 and n of their rows, and each follows its source with its own factor on phit.
This matters where the two devices are of different segments. In symmetric_if10 MN7 is eight n1l2
segments and MN8 one 3.61/20 segment, and their VT0 differ by 29 mV at sf and -40 C, where the tool
took one pinch-off voltage for both and predicted 7.4 nA against 2.45 nA simulated.

Drain voltages enter the loop as threshold offsets. A mirror whose drain sits further from vdd than
the diode MP1's has its threshold lowered by its DIBL, integrated along its VSD from MP1's VSG to its
own, and MN3 likewise against MN4 (from VGS4 to vdd - VSG1 - VX). The output mirror adds its gds/ID
from VSG1 to its VSD at the 1.0 V load. DIBL and gds/ID come from data/g5v0d10v5_drain.csv at each
device's level and VDS, interpolated in VDS and in ln(level), and a stack takes the share of one
segment's value that data/g5v0d10v5_stack.csv gives for its series count, level and VDS. The offsets
move the node voltages that they are taken at, so the loop is solved three times with them. Line
regulation and the slope at 2.2 V come from the same loop solved at each supply of the benches.

Results
-------

A point more than 25 % from simulation is a miss. data/predict_places.txt is build/predict/table.txt
of the ``make predict-check`` run inside the CI run named under Run time, copied unchanged
(``python -m nutbias.predict check --out data/predict_places.txt`` writes the same file). It lists
every point with both values. The median of the absolute relative error and the worst relative
error of each figure at each place, with the four mirror cases counted under current at tt27:

======= ========= ====== ====== ======= =================================
Place   Figure    Points Misses Median  Worst
======= ========= ====== ====== ======= =================================
tt27    current   16     2      11.3 %  +47.5 % (sbcs_symmetric_mp1x2)
tt27    vddmin    12     0      5.1 %   +15.4 % (simple_k8_if30)
tt27    sens13    12     1      7.4 %   -48.9 % (symmetric_if3)
tt27    sensloop  12     1      13.1 %  -27.4 % (symmetric_if3)
tt27    line      3      2      26.8 %  -26.9 % (symmetric_if10)
tt27    slope     3      2      29.0 %  -29.3 % (symmetric_if10)
ss-40   current   6      0      5.6 %   +19.9 % (simple_k8_if3)
ss-40   vddmin    6      0      2.2 %   +6.8 % (simple_k4_if30)
ss-40   sens13    6      1      9.3 %   -43.9 % (symmetric_if3)
ss-40   sensloop  6      0      13.3 %  -16.3 % (simple_k2_if10)
ss-40   line      3      0      17.0 %  -21.3 % (symmetric_if3)
ss-40   slope     3      1      17.2 %  -28.8 % (symmetric_if3)
sf-40   current   6      1      14.5 %  none (symmetric_if3)
sf-40   vddmin    6      1      1.8 %   none (symmetric_if3)
sf-40   sens13    6      1      12.3 %  none (symmetric_if3)
sf-40   sensloop  6      2      13.9 %  none (symmetric_if3)
sf-40   line      3      2      31.8 %  none (symmetric_if3)
sf-40   slope     3      2      35.1 %  none (symmetric_if3)
ff85    current   6      2      16.3 %  +55.9 % (symmetric_if3)
ff85    vddmin    6      0      10.6 %  +18.0 % (simple_k4_if30)
ff85    sens13    6      2      8.1 %   -63.6 % (symmetric_if3)
ff85    sensloop  6      3      20.8 %  -49.1 % (symmetric_if3)
ff85    line      3      3      37.8 %  -45.5 % (symmetric_if3)
ff85    slope     3      3      38.5 %  -51.4 % (symmetric_if3)
======= ========= ====== ====== ======= =================================

At sf-40 the loop of symmetric_if3 reads MN3 and MN4 at level 0.009, below the level table's 0.01,
so the cell has no prediction there, which counts as a miss of every figure (none in the table). Of
the 148 points, 32 miss, against 88 with the model of the first check on the same points (37 of
58 at tt27, where that check ran alone). Each miss stands in signoff/pending as a row
``predict:CELL@PLACE:FIGURE`` with both values.

Against the budget's median of 10 % at tt27 and 15 % at the other places, sens13 holds at every
place and current at ss-40 and sf-40. Current misses at tt27 (11.3 %) and ff85 (16.3 %), and line
and slope miss at every place. The largest single errors are the symmetric cell at i_f1 = 3, whose
loop runs close to the weak-inversion limit alpha1 < alpha2 and whose sensitivity to MN3 is 14 to
42 %/mV in simulation.

Line regulation and the slope read 17 to 38 % low (median) at every place, and the whole-loop
sensitivity sensloop reads 13 to 21 % low. A split of symmetric_if10 at tt27 shows where. In a plain
ngspice run of the cell with signoff's start-up file, holding the output at vbp (so that MPO's VSD
follows MP1's) takes the line regulation from 4.28 to 3.24 %/V, so the output mirror's own term is
1.04 %/V, and the tool gives it 1.07 %/V. The core's term is 3.24 %/V in the kit and about 2.1 %/V in
the tool, so the miss lies in the loop rather than in the drain table or the stack shares. The loop
of the tool is stiffer than the kit's: in the simple cell k4_if10, SCM1 and the pair simulated alone
give d(VX)/d ln I of 24.2 mV for SCM1 and +0.9 mV for the pair, and the tool 25.8 mV and -2.2 mV.
The pair's factor on phit falls with the level in the source rows (1.41 at level 0.1 to 1.36 at
0.3 for n8l20). At a fixed level the local factor does not move with the source voltage (1.443 at
VS = 0 and 1.444 at 50 mV for n8l20 at level 0.03), so it is a function of the level alone, and along
one channel VP - VS is phit times the integral of f(i) dF(i) over the channel's levels. The loop
takes f at the middle of the span times F(i4) - F(i3), which gives the right VX but the wrong
derivative: for the pair of k4_if10, by hand from the source rows, the integral gives +0.1 mV of VX
per e-fold of current and the middle-of-span value -0.9 mV. Reading the factor as that integral is
the next candidate for the loop. Those runs and the hand sum are exploratory, not committed.

Before the check ran, four ways of reading the rows were compared with the review's simulations of
these twelve cells at the four places (prototype tables of a few geometries made outside the
project, not committed): each gate read at its zero-source level with a window of one decade around
the level, the same with a third of a decade, with a decade below the level, and with the factor
taken from the local slope. They gave sensloop 5 to 29 % low and line and slope 17 to 53 % low. The
middle-of-span reading of The model was chosen after that comparison, because it brought the drawn
cell from +32 % to +4 % in a loop without drain terms. The reading rule was therefore chosen on
these cells, and they are not an independent test of it. The tables themselves come from the kit
sweeps alone, and no parameter was fitted to a cell.

The mirror case
---------------

For the present design/sbcs_symmetric.toml the check doubles MP1, MP2, MP3 or MP4 (twice its
parallel units) in a copy of the design file, predicts the output with the loop of the model above,
and simulates the copy. The drawn cell itself is simulated from the netlist that signoff hands the
bench, and predicted at 11.01 nA against 9.448 nA simulated (+16.5 %). It is printed beside the
pairs and is not judged.

============== ============== ============== ================= ================= =========
Case           Predicted (nA) Simulated (nA) Predicted ratio   Simulated ratio   Error
============== ============== ============== ================= ================= =========
MP1 doubled    2.092          1.418          0.190             0.150             +47.5 % *
MP2 doubled    25.84          25.11          2.346             2.658             +2.9 %
MP3 doubled    8.626          7.665          0.783             0.811             +12.5 %
MP4 doubled    9.306          7.705          0.845             0.816             +20.8 %
============== ============== ============== ================= ================= =========

The ratio columns are against the drawn cell. MP1 doubled runs at 1.4 nA, where its SCMs sit in weak
inversion and the loop depends on VX - VY in the millivolts that the level rows carry least well.
The tool sees that MP3 and MP4 doubled move the output by only 15 to 22 %, the reason the output
current row cannot catch them.

Sensitivity against i_f1
------------------------

.. figure:: figures/predict_sensitivity_tt27.png

   (13) over k against i_f1 for alpha = 1.2, 2 and 3 (lines, k = 1.39), in the manner of Fig. 4 of
   "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology", with each cell's (13) over its own
   k at its own alpha (open) and the ngspice sensitivity (filled), both at the i_f1 of the loop's
   running point at tt27. Drawn by ``make predict-figure`` (doc/figures/predict_sensitivity.py) from
   data/predict_places.txt.

With every device read at its level the simple cells run at the i_f1 that simulation finds, and
their (13) lies on the simulated points. The symmetric cells follow the alpha = 3 curve at i_f1 of
12 and 39, and at i_f1 = 4.6 (13) alone reads 49 % low, where the whole loop, which adds the
movement of VY through SCM2, comes within 27 %.

The fault
---------

The fault swap_inversion_levels (tests/faults/swap_inversion_levels.patch) swaps the forward and
reverse levels in ``scm.voltage_from_levels``, which ``nutbias.loop`` uses for both SCMs, so VX and VY
change sign. The [[fault]] entry reruns only ``make predict-check-tt``, so that CI does not simulate
the other places once more for the fault. Applied to a copy of the project, ``make predict-check-tt``
left every one of the seventeen designs without a running point and failed with
``unlisted miss predict:symmetric_if10@tt27:current``, the line that the entry expects.

Run time
--------

The four places take one ``signoff sim`` call per temperature. The CI run of commit ccac448
(``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME) took 1827 s in all and passed
the check with its 32 listed misses. Its build/predict/table.txt is data/predict_places.txt, and
Design review, row 11, keeps the CI times. The tests of the check
(tests/test_predict.py, tests/test_supply.py, tests/test_loop.py and tests/test_params.py) hold the
25 % limit just inside and outside in both signs, the worst and median picks in both orders, keys
with and without places, missing and garbled bench output, sweep files and tables, a level just
outside the ladder, a loop whose levels do not settle, the drain offsets and the stack share by
hand, and the bench's sensitivity on a stand-in cell whose current is 1 nA exp((VG - VS)/50 mV), which
must read 2 %/mV.
