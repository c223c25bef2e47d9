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
``data/acm_tt_startup.spice``, into ``data/acm_tt_startup.csv``: n0p42l2 (0.42 um by 2 um) gives
n = 2.151, VT0 = 0.893 V and I_SH = 286.6 nA, and n2l2 (2 um by 2 um) gives n = 2.122, VT0 =
0.914 V and I_SH = 291.8 nA. The native segment nat1l20 is not fitted, because it is used only at
zero gate-source voltage and a sweep from 0 V has no weak-inversion points for it.

The fit window starts at a multiple of the current at zero gate voltage. When the two start-up
segments were first added to the core devices' deck, the fits of n8l20 and n6p3l20 moved by up to
1.4 % in I_SH and 0.1 % in n, although their own devices did not change; which input moved was not
traced. Their deck was therefore left as it was, and it reproduces the table above exactly.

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
20 um. Solving VY = 75.1 mV at 5 nA with the full relations gives W8 = 4.75 um, i_f7 = 1.16 and
i_f8 = 0.08. Relation (11) alone would put VY several millivolts off, because MN7 is near i_f7 = 1.

Level-shift pair. MN3 and MN4 are stacks of two 8 um by 20 um segments, I_S = 51.3 nA, so each sits at
i = 0.10, in weak inversion.

Mirrors. MP1 to MP4 and each of the two MPO units are stacks of two 8 um by 20 um pfet segments,
I_S = 15.2 nA and i = 0.33 at 5 nA. The two MPO units give the output gain of two.

Supply. Six branches carry I (MP1 to MP4 and two MPO units), so the predicted supply current is
30 nA plus the start-up branch.

Every device longer than 20 um is a series stack of equal segments of 20 um, because the kit's
g5v0d10v5 models stop at L = 20.2 um.

Simulation against the hand calculation
---------------------------------------

The hand-sized cell (W8 = 4.75 um) gave 6.83 nA of output current at tt, 27 C and 3.3 V in an
ngspice operating point of a netlist of the same devices typed for that run, 32 % below the 10 nA
target. Both SCM voltages come out higher in simulation than in the ACM relations: VX was 100 mV at a
core current of 3.4 nA, where (8) and (9) give 66 mV. The kit's models move the current less with the
source voltage than the ACM's factor 1/phit, which is the same effect as the varying slope factor
above. We therefore widened MN8 to 6.3 um, which raises VY and the loop current. The output is then
9.45 nA at tt and 27 C. The per-corner extraction and the prediction check of the later steps must
close this gap in the tool itself.

Output and supply current at 3.3 V, from ``signoff sim signoff/nutbias.toml dc --schematic --at
temp=-40,27,85`` (schematic) and from the full ``signoff run signoff/nutbias.toml`` of this issue,
which simulates the netlist that Magic extracts from the layout with wire resistance and
capacitance (spec/table.md and spec/values.csv of that run). The two agree to within 0.1 nA at
every point:

====== ============================== ============================== =====================
Corner iout -40 / 27 / 85 C, schematic iout -40 / 27 / 85 C, extracted isupply -40 / 27 / 85 C,
       (nA)                           (nA)                           extracted (nA)
====== ============================== ============================== =====================
tt     8.83 / 9.45 / 9.58             8.83 / 9.45 / 9.59             26.3 / 29.5 / 37.3
ss     9.54 / 10.06 / 10.14           9.54 / 10.06 / 10.15           28.4 / 30.6 / 34.9
ff     8.11 / 8.82 / 9.00             8.11 / 8.81 / 9.01             24.2 / 29.1 / 43.1
sf     6.93 / 7.78 / 8.09             6.92 / 7.78 / 8.10             20.8 / 27.5 / 46.0
fs     11.00 / 11.28 / 11.20          10.99 / 11.27 / 11.20          32.6 / 33.9 / 36.7
====== ============================== ============================== =====================

The corners ss_rc_high and ff_rc_low give the same figures as ss and ff, since wire resistance and
capacitance do not move a DC current. The output current row (5 to 20 nA) and the supply current
row (at most 60 nA) are met at all 21 points after extraction. The supply current rises steeply at
85 C because the native device of the start-up branch (below) passes more current when hot. The
mismatch row is not met: sigma/mean over 40 samples at tt is 0.0634 at -40 C after extraction
(0.0615 on the schematic), over the limit of 0.06; it stays in signoff/pending until the tool sizes
for mismatch.

Start-up branch
---------------

The loop also has a solution at zero current. The branch has five devices:

- MS5, a native nfet (sky130_fd_pr__nfet_05v0_nvt, 1 um by 20 um) with gate and source at vss, sets
  a small current of its own in MS3, a diode-connected pfet (2 um by 2 um);
- MS4, two units of the same pfet as MS3, copies twice that current into node su;
- MS2, an nfet of 2 um by 2 um from su to vss with its gate on vbn, pulls su down once the core
  runs;
- MS1, an nfet of 0.42 um by 2 um from vbp to vss with its gate on su, pulls vbp down while the core
  is off.

With the core off, vbn is near vss, MS2 is off, MS4 lifts su, and MS1 pulls vbp down, which turns
on MP1 and the mirrors. Once vbn reaches its running value (0.70 to 0.99 V over the corners and temperatures at 3.3 V,
on the schematic), MS2
sinks far more than MS4 gives, su falls to within 5 mV of vss, and MS1 is off. The path from vbp to
vss goes through one nfet only, so the start-up does not need two thresholds in series.

Expected residual current into vbp and vbn. MS1 is the only start-up device on vbp, and vbn reaches
only the gate of MS2. ``tb/startup_sweep.py`` puts a 0 V source in series with MS1's vbp terminal
and runs an operating point at every corner and temperature at 3.3 and 3.6 V. On the extracted
netlist (``data/startup_sweep_extracted.txt``), the current from vbp into MS1 is at most 5.8 pA at
ff, 85 C, 3.6 V and at most 9.7 pA anywhere (sf, 85 C, 3.6 V), under the 50 pA limit. Most of it is
ngspice's gmin of 1e-12 S across MS1's drain junction: at tt, -40 C and 3.3 V the figure is 2.2 pA
with 2.20 V on vbp, which is gmin times that voltage, so the device's own leakage is below 0.01 pA
there. As a second simulation of the same operating point, the sweep's output and supply current on the
schematic at tt, -40 C, 3.3 V (8.834 and 26.313 nA) equal those of ``signoff sim`` above (8.8337 and
26.313 nA). The t90 of the sweep is compared with ngspice's own measure of the last rise on one
made-up waveform in the tests (tests/test_startup_sweep.py). The residual into vbn is the gate
leakage of MS2, which the thick-oxide model does not give.
The branch itself draws three times the native current: in a separate operating point of MS3, MS4
and MS5 alone at tt with su held at 0.5 V, MS4 gave 18.9 pA at -40 C and 3.1 nA at 85 C, so the
branch takes about 28 pA and 4.6 nA there.

Start-up in transient. The same script ramps the supply from 0 to 2.2 V and to 3.3 V in 10 us, holds
vbp at vdd and vbn at vss through switches from 4 to 5 ms, releases them, and takes t90 as the last
upward crossing of 90 % of the larger of the final current and 5 nA within 4 ms of each event
(``nutbias/startup.py``, the rule of the design review, case 13). The switches are ideal elements of
this bench only. Results:

======================== ===================================== =====================================
Netlist                  longest t90 after the ramp            longest t90 after the release
======================== ===================================== =====================================
schematic                340 us (fs, -40 C, 2.2 V)             1.7 us (fs, -40 C, 2.2 V)
extracted                14.7 us (ss, -40 C, 2.2 V)            3211 us (fs, -40 C, 2.2 V)
======================== ===================================== =====================================

The cell starts after the ramp at every corner and temperature at both supplies, on both netlists.
After the release, the extracted cell is slow at -40 C: 669 us at tt and 2.2 V, 2098 us at ss and
2.2 V, 3211 us at fs and 2.2 V, and 125 and 198 us at ss and fs at 3.3 V; every other point takes
under 20 us. The start-up release row (1000 us) would fail at ss and fs, -40 C, 2.2 V. The cause is
the native current at -40 C, about 4 pA per device at fs, which must charge su through about 1 V:
the hold pulls vbn down, which couples su about 0.2 V below vss, and MS1 must then sink nearly the
whole core current before the loop takes over, because vbp carries the gates of six long pfet stacks
(about 3 pF). On the schematic, su has no wiring capacitance and charges during the 1 ms hold, so
the release is fast there. Three changes were tried in scratch copies, and none met the release row at fs, -40 C, 2.2 V:
(1) a native MS1 from vbp to vbn, which never started the cell, because the current it moves into
vbn finds no path to vss while g1 and g2 are low; (2) four MS4 units, a 2 um by 1 um MS1 and the
branch placed in the MN1 row next to the trunks, so that su carries 21 fF of wiring instead of
43 fF (2223 us on the extracted netlist, and the supply current at sf, 85 C rose to 64.4 nA, over
the 60 nA row); (3) the same placement with the present devices (over 4000 us, which we take to be
the loss of su's coupling to vbp, which the hold pulls up; this was not isolated). The native current rises about 165 times from -40 to 85 C, so more of it at -40 C costs supply
current at 85 C. The start-up rows stay in signoff/pending, and the branch is redesigned with the
start-up testbench in the next step.
