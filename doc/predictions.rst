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
because their currents follow their sources. Each nfet of the core shares its gate with a partner
whose source sits elsewhere (MN1 and MN2, MN7 and MN8, MN3 and MN4), so the channel under that gate
spans the levels between the two sources, and each is read at the geometric middle of that span:
SCM1 at sqrt(i_f1 i_r1), and the pair between MN3's level at X and MN4's at Y. The mirrors take MP1's
level. A first solution with the main table's rows gives every level, each device is read again there, and the loop
is solved again until no level moves by more than 1e-5 from one pass to the next. A loop that does
not settle in 40 passes fails.

The factor on phit of a source row changes with the level (for n8l20 at tt and 27 C, 1.43 at level
0.03 and 1.33 at level 1), and at a fixed level it does not move with the source voltage (1.443 at
VS = 0 and 1.444 at 50 mV for n8l20 at level 0.03, an exploratory sweep). Along one channel VP - VS
is therefore phit times the integral of f(i) dF(i) over the channel's levels, taken from i = 3, where
VP = VS, with f from the segment's source rows at each level. The loop uses that integral for every
nfet of the core (``nutbias.loop._Channel``), in the pair, in both SCMs and in the gate voltages. A
factor read at the middle of a span gives nearly the same voltage across it, but not its change with
the current, which sets the sensitivities. With the middle factor the median |error| of sensloop
was 13 to 21 % (the CI run of ccac448), and with the integral it is 4 to 9 % at tt27, ss-40 and
sf-40 and 26 % at ff85 (Results).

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
tt27    current   16     1      11.6 %  +42.9 % (sbcs_symmetric_mp1x2)
tt27    vddmin    12     0      4.9 %   +15.3 % (simple_k8_if30)
tt27    sens13    12     1      7.6 %   -50.0 % (symmetric_if3)
tt27    sensloop  12     0      5.3 %   -15.2 % (symmetric_if10)
tt27    line      3      1      18.9 %  -26.7 % (symmetric_if10)
tt27    slope     3      1      22.0 %  -32.4 % (symmetric_if10)
ss-40   current   6      0      3.4 %   +19.7 % (simple_k8_if3)
ss-40   vddmin    6      0      2.4 %   +6.8 % (simple_k4_if30)
ss-40   sens13    6      1      10.0 %  -45.0 % (symmetric_if3)
ss-40   sensloop  6      0      3.7 %   -10.1 % (symmetric_if3)
ss-40   line      3      0      17.3 %  -23.1 % (symmetric_if3)
ss-40   slope     3      1      17.1 %  -34.1 % (symmetric_if3)
sf-40   current   6      0      4.4 %   +20.4 % (simple_k8_if3)
sf-40   vddmin    6      0      1.6 %   -23.8 % (symmetric_if3)
sf-40   sens13    6      1      11.0 %  -46.0 % (symmetric_if3)
sf-40   sensloop  6      0      8.6 %   -16.8 % (symmetric_if3)
sf-40   line      3      0      19.3 %  -23.7 % (symmetric_if10)
sf-40   slope     3      2      25.7 %  -28.5 % (symmetric_if3)
ff85    current   6      2      15.8 %  +54.1 % (symmetric_if3)
ff85    vddmin    6      0      10.6 %  +17.8 % (simple_k4_if30)
ff85    sens13    6      2      8.2 %   -63.3 % (symmetric_if3)
ff85    sensloop  6      3      25.7 %  -46.6 % (symmetric_if10)
ff85    line      3      3      43.1 %  -45.3 % (symmetric_if3)
ff85    slope     3      3      44.8 %  -51.1 % (symmetric_if3)
======= ========= ====== ====== ======= =================================

Of the 148 points, 22 miss, against 88 with the model of the first check on the same points (37 of
58 at tt27, where that check ran alone) and 32 with the factor read at the middle of each span (the
CI run of ccac448). Each miss stands in signoff/pending as a row ``predict:CELL@PLACE:FIGURE`` with
both values.

Against the budget's median of 10 % at tt27 and 15 % at the other places, sens13 holds at every
place, and current at ss-40 and sf-40. Current misses at tt27 (11.6 %, with the four mirror cases
counted) and ff85 (15.8 %), and line and slope miss at every place. The largest single errors are
the symmetric cell at i_f1 = 3, whose loop runs close to the weak-inversion limit alpha1 < alpha2 and
whose sensitivity to MN3 is 12 to 42 %/mV in simulation, and the symmetric cells at ff85.

Line regulation and the slope read 17 to 45 % low (median) at every place. A split of symmetric_if10
at tt27 shows where. In a plain ngspice run of the cell with signoff's start-up file (exploratory,
not committed), holding the output at vbp (so that MPO's VSD follows MP1's) takes the line
regulation from 4.28 to 3.24 %/V, so the output mirror's own term is 1.04 %/V, and the tool gives it
1.07 %/V. The core's term is 3.24 %/V in the kit and about 2.1 %/V in the tool, so the rest of the
miss lies in the core. With the factor integrated along each channel the loop's sensitivity holds
within 9 % (median) at three places, so the core's drain terms, DIBL times the stack share at each
device's level and VDS, are the next place to look. At ff85 the symmetric cells also run 15 to 54 %
high in current and their sensitivity reads low, which points at the hot corner's weak-inversion
rows.

Before the check ran, four ways of reading the rows were compared with the review's simulations of
these twelve cells at the four places (prototype tables of a few geometries made outside the
project, not committed): each gate read at its zero-source level with a window of one decade around
the level, the same with a third of a decade, with a decade below the level, and with the factor
taken from the local slope. They gave sensloop 5 to 29 % low and line and slope 17 to 53 % low. The
middle-of-span reading was chosen after that comparison, because it brought the drawn cell from
+32 % to +4 % in a loop without drain terms, and the factor integrated along the channel after the
CI run of ccac448 showed sensloop 13 to 21 % low with the middle factor. Both choices were therefore
made on these cells, and they are not an independent test of them. The tables themselves come from
the kit sweeps alone, and no parameter was fitted to a cell.

The mirror case
---------------

For the present design/sbcs_symmetric.toml the check doubles MP1, MP2, MP3 or MP4 (twice its
parallel units) in a copy of the design file, predicts the output with the loop of the model above,
and simulates the copy. The drawn cell itself is simulated from the netlist that signoff hands the
bench, and predicted at 11.28 nA against 9.448 nA simulated (+19.4 %). It is printed beside the
pairs and is not judged.

============== ============== ============== ================= ================= =========
Case           Predicted (nA) Simulated (nA) Predicted ratio   Simulated ratio   Error
============== ============== ============== ================= ================= =========
MP1 doubled    2.026          1.418          0.180             0.150             +42.9 % *
MP2 doubled    26.63          25.11          2.361             2.658             +6.0 %
MP3 doubled    8.792          7.665          0.780             0.811             +14.7 %
MP4 doubled    9.490          7.705          0.841             0.816             +23.2 %
============== ============== ============== ================= ================= =========

The ratio columns are against the drawn cell. MP1 doubled runs at 1.4 nA, where its SCMs sit in weak
inversion and the loop depends on VX - VY in the millivolts that the level rows carry least well.
The tool sees that MP3 and MP4 doubled move the output by only 16 to 22 %, the reason the output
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
12 and 39, and at i_f1 = 4.8 (13) alone reads 50 % low, where the whole loop, which adds the
movement of VY through SCM2, comes within 9 %.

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

The four places take one ``signoff sim`` call per temperature. The CI run of commit d192cc4
(``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME) took 1731 s in all and passed
the check with its 22 listed misses. Its build/predict/table.txt is data/predict_places.txt to the
byte, and Design review, row 11, keeps the CI times. The tests of the check
(tests/test_predict.py, tests/test_supply.py, tests/test_loop.py and tests/test_params.py) hold the
25 % limit just inside and outside in both signs, the worst and median picks in both orders, keys
with and without places, missing and garbled bench output, sweep files and tables, a level just
outside the ladder, a loop whose levels do not settle, the drain offsets and the stack share by
hand, and the bench's sensitivity on a stand-in cell whose current is 1 nA exp((VG - VS)/50 mV), which
must read 2 %/mV.
