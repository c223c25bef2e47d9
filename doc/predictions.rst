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
each place the prediction takes that place's rows of data/g5v0d10v5.csv and
data/g5v0d10v5_drain.csv and phit at its temperature, and the simulation runs under that place's
corner header. build/predict/cells.txt gives each cell its places, and the bench runs the cells of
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

A point more than 25 % from simulation is a miss. The table below is data/predict_tt.txt, which is
build/predict/table.txt of the ``make predict-check`` run timed at the end of this note, copied
unchanged (``python -m nutbias.predict check --out data/predict_tt.txt`` writes the same file).
Each entry is predicted / simulated, and a star marks a miss. Sensitivities are in %/mV, line and
slope in %/V.

================ ============= ============= ============== ============== ============== ==============
Cell             current (nA)  vddmin (V)    sens13         sensloop       line           slope
================ ============= ============= ============== ============== ============== ==============
simple_k2_if3    28.0 / 36.4   1.15 / 1.21   16.3 / 9.72 *  18.8 / 9.72 *
simple_k2_if10   21.7 / 24.6   1.21 / 1.19   13.9 / 8.24 *  15.2 / 8.24 *
simple_k2_if30   11.5 / 16.6 * 1.29 / 1.22   13.3 / 7.68 *  13.9 / 7.68 *
simple_k4_if3    12.4 / 29.8 * 1.12 / 1.19   11.0 / 5.05 *  11.8 / 5.05 *
simple_k4_if10   10.5 / 19.9 * 1.12 / 1.16   8.13 / 4.32 *  8.47 / 4.32 *
simple_k4_if30   10.3 / 15.7 * 1.27 / 1.21   6.78 / 3.97 *  7.01 / 3.97 *
simple_k8_if3    10.7 / 35.3 * 1.13 / 1.21   9.97 / 3.68 *  10.6 / 3.68 *
simple_k8_if10   11.3 / 20.7 * 1.14 / 1.17   5.70 / 3.05 *  5.91 / 3.05 *
simple_k8_if30   10.1 / 15.2 * 1.27 / 1.20   4.59 / 2.75 *  4.71 / 2.75 *
symmetric_if3    10.3 / 12.4   1.13 / 1.21   9.19 / 14.3 *  17.5 / 14.3    8.07 / 10.8 *  9.06 / 13.1 *
symmetric_if10   10.4 / 9.74   1.15 / 1.15   4.49 / 4.73    5.77 / 4.73    3.04 / 4.27 *  3.35 / 4.88 *
symmetric_if30   10.3 / 8.60   1.27 / 1.15   2.41 / 2.21    2.79 / 2.21 *  1.76 / 2.45 *  1.94 / 2.76 *
================ ============= ============= ============== ============== ============== ==============

The median of the absolute relative error and the worst relative error of each figure, with the four
mirror cases counted under current:

========= ====== ====== ============== ================================
Figure    Points Misses Median         Worst
========= ====== ====== ============== ================================
current   16     11     34.0 %         -69.7 % (simple_k8_if3)
vddmin    12     0      5.2 %          +10.3 % (symmetric_if30)
sens13    12     10     69.3 %         +170.7 % (simple_k8_if3)
sensloop  12     10     83.1 %         +187.8 % (simple_k8_if3)
line      3      3      28.0 %         -28.9 % (symmetric_if10)
slope     3      3      31.0 %         -31.4 % (symmetric_if10)
========= ====== ====== ============== ================================

Only vddmin meets the budget's 10 % median. The 37 misses each stand in signoff/pending as a row
``predict:CELL:FIGURE`` with both values, and the check fails on a miss that is not listed and on a
listed row that no longer misses.

The symmetric cells come out within 20 % in current at all three levels. The simple cells run 1.13
to 3.30 times the predicted current, and their sensitivity misses follow from that, because a higher
current puts SCM1 at a higher level, where (13) is lower. A likely cause is the level-shift pair. In
the simple cell VX is set by MN3 and MN4 alone, and the tool takes them from the gate rows, so VX =
phit ln K. Their sources follow the kit's models with the factor k near 1.39, as the SCM's do, so
the simulated VX is nearer k phit ln K. Solving SCM1 at that VX with ``scm.solve_voltage`` at each
cell's realised alpha raises i_f1 by 2.2 to 3.9 times (a one-off calculation for four of the cells,
not committed), against 1.3 to 3.3 times for the same four cells in simulation. That is the sense of
the miss and its order, though not its size. In the symmetric cell the same
shift appears on both sides of MN3 and MN4 and cancels.

Line regulation and the slope read 25 to 31 % low in all three symmetric cells. A likely cause is the
stack rule. A one-off ngspice deck (tt, 27 C, not committed) of one p8l5 segment and of a stack of
seven, at the same gate voltage near the mirror's running point and VSD near 1.3 V, gave gds/ID of
0.0584 /V and 0.0117 /V, a ratio of 1/5.0 rather than the 1/7 that the rule assumes. The mirrors of
these cells are such stacks, and they carry most of the predicted sum.

The mirror case
---------------

For the present design/sbcs_symmetric.toml the check doubles MP1, MP2, MP3 or MP4 (twice its
parallel units) in a copy of the design file, predicts the output with ``nutbias.loop``, and simulates
the copy. The drawn cell itself is simulated from the netlist that signoff hands the bench, and
predicted at 12.46 nA against 9.448 nA simulated (+32 %, as in First sizing of the symmetric
reference, section Sizing by the tool). It is printed beside the pairs and is not judged.

============== ============== ============== ================= ================= =========
Case           Predicted (nA) Simulated (nA) Predicted ratio   Simulated ratio   Error
============== ============== ============== ================= ================= =========
MP1 doubled    1.906          1.418          0.153             0.150             +34.4 % *
MP2 doubled    38.81          25.11          3.115             2.658             +54.5 % *
MP3 doubled    10.52          7.665          0.845             0.811             +37.3 % *
MP4 doubled    10.05          7.705          0.807             0.816             +30.4 % *
============== ============== ============== ================= ================= =========

The ratio columns are against the drawn cell. All four pairs miss in absolute terms, by about the
32 % of the drawn cell itself, while the ratios agree to within about 4 % for MP1, MP3 and MP4. MP2 doubled is
overstated, as the hand relations overstated it before (First sizing of the symmetric reference,
section Design faults). The tool thus sees that MP3 and MP4 doubled move the output by only 15 to
20 %, the reason the output current row cannot catch them.

Sensitivity against i_f1
------------------------

.. figure:: figures/predict_sensitivity_tt27.png

   (13) over k against i_f1 for alpha = 1.2, 2 and 3 (lines, k = 1.39), in the manner of Fig. 4 of
   "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology", with each cell's (13) over its own
   k at its own alpha (open) and the ngspice sensitivity (filled), both at the i_f1 of the loop's
   running point. Drawn by ``make predict-figure`` (doc/figures/predict_sensitivity.py) from
   data/predict_tt.txt.

The simulated points of the simple cells lie well under their predictions, because the simulated
cells run at higher levels than the loop's i_f1 at which they are drawn. The symmetric cells follow
the alpha = 3 curve at i_f1 = 10 and 30. At i_f1 = 3 (13) alone reads 36 % low, and the whole loop,
which adds the movement of VY through SCM2, comes within 23 %.

The fault
---------

The fault swap_inversion_levels (tests/faults/swap_inversion_levels.patch) swaps the forward and
reverse levels in ``scm.voltage_from_levels``, which ``nutbias.loop`` uses for both SCMs, so VX and VY
change sign. Applied by hand to a copy of the project, ``make predict-check`` left every one of the
17 designs without a running point and failed on 21 unlisted misses, among them
``unlisted miss predict:symmetric_if10:current``, the line that the [[fault]] entry expects. In
``signoff run signoff/nutbias.toml --only faults -j 3`` the clean copy passed ``make predict-check``
and the fault's copy exited with 2 and printed that line, so the entry passed, as did the six other
faults.

Run time
--------

``taskset -c 0,1 make predict-check`` took 1 min 50 s of wall time, of which sizing and netlisting
take a few seconds and the seventeen ngspice runs the rest. A whole ``make test`` with the check in it, pinned to cores
2 to 7 rather than two, took 10 min 38 s and ended SIGNOFF OPEN on the two spec rows already in
signoff/pending, with all seven faults caught. The tests of the check (tests/test_predict.py)
hold the 25 % limit just inside and outside in both signs, the worst and median picks in both orders,
missing and garbled bench output and sweep files, a failed knee search, a point that the tool refuses
to size, the listed and unlisted miss rules, and the bench's sensitivity on a stand-in cell whose
current is 1 nA exp((VG - VS)/50 mV), which must read 2 %/mV.
