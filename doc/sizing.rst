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
ngspice operating point of a hand-typed netlist of the same devices, 32 % below the 10 nA target.
Both SCM voltages come out higher in simulation than in the ACM relations: VX was 100 mV at a core
current of 3.4 nA, where (8) and (9) give 66 mV. The kit's models move the current less with the
source voltage than the ACM's factor 1/phit, which is the same effect as the varying slope factor
above. We therefore widened MN8 to 6.3 um, which raises VY and the loop current. The output is then
9.43 nA at tt and 27 C, with VX = 113 mV. The per-corner extraction and the prediction check of the
later steps must close this gap in the tool itself.

Operating point of the schematic over the corners at 3.3 V, from the same kind of run:

====== ================== ================== ==================
Corner iout -40 / 27 / 85 C (nA)            isupply range (nA)
------ ------------------------------------- ------------------
tt     8.82 / 9.43 / 9.56                    26.2 to 28.9
ss     9.47 / 10.04 / 10.14                  28.2 to 30.4
ff     8.14 / 8.80 / 8.94                    24.2 to 27.5
sf     6.91 / 7.77 / 8.04                    20.6 to 25.2
fs     10.99 / 11.26 / 11.18                 32.6 to 33.5
====== ================== ================== ==================

These are schematic figures. The figures that count are the ones that ``signoff run`` measures on the
extracted layout, which are in the closing notes of each issue and in spec/table.md of each run.

Start-up branch
---------------

The loop also has a solution at zero current. MS2 copies the core current into node su, where the
native device MS4 (sky130_fd_pr__nfet_05v0_nvt, 0.5 um by 20 um, gate at vss) pulls down with its own
current of 0.1 nA at tt and 27 C. With the core off MS4 wins, su falls, and MS1 (a pfet from vbp to
vss, gate su) pulls vbp down. Once the core runs, MS2 carries 10 nA against MS4, su sits within a few
millivolts of vdd and MS1 is off with a source-gate voltage of about -0.8 V.

Expected residual current into vbp and vbn. MS1 is the only start-up device on vbp, and nothing of the
start-up branch touches vbn. In the operating point at 3.6 V and every corner and temperature, the
simulated MS1 current was below 1e-24 A, far under ngspice's gmin currents of about 1 pA, so the
residual is set by junction leakage and is well under the 50 pA limit. The branch itself draws the
current of MS4, at most 1.19 nA (sf, 85 C, 3.6 V).

Known weakness. The start-up path runs through MP1 and MS1, two pfet thresholds in series. At 2.2 V
and -40 C a transient from a 10 us ramp stayed in the zero state in the prototype runs, and MS4's
current at -40 C is only a few picoamperes, too little to pull su down within the hold of the release
test. Both start-up rows are therefore expected to fail at -40 C until the branch is redesigned in the
next step. The rows stay in signoff/pending until the start-up testbench measures them.
