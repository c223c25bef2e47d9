Device parameters from the kit's models
=======================================

The sizing tool describes every segment by three ACM values, the sheet specific current I_SH, the
slope factor n and the threshold VT0 (ACM relations of the sizing library, relations (2) and (4)).
``nutbias extract`` takes them from ngspice runs on the kit's sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5 models at tt, ss, ff, sf and fs and at -40, 27 and 85 C, and writes
data/g5v0d10v5.csv, one row for each model, corner, temperature, method and segment. Every deck
includes the corner header that signoff builds, because the extraction runs as a signoff command
bench. The paper's 1.5 um values are never used.

This note explains the two methods, the fit and its bound, and the drain table, and then the three
studies that test the result: one SCM in ngspice against the relations, a Monte Carlo of matched
pairs against the Pelgrom coefficients, and pictures of the fits.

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
segment of SCM1 the peak is lower still, 0.66 (figure below), so the 2/3 point does not exist
there at all.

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
near the gate-sweep n. For n1l20 at tt and 27 C the gate sweep gives n = 2.044, and our own source
fit below gives n = 1.34 and k = 1.40, whose product is 1.88.

The whole extraction of both devices, five corners, three temperatures and the full grid takes
PENDING(extract: time of a whole run pinned to two cores), and .ci/run PENDING(extract: time
pinned to two cores).

Drain sensitivity
-----------------

One value of DIBL per device does not serve the line budget. MN3 at L = 20 um moves X by 0.52 mV/V
at VDS = 0.85 V and by 0.30 mV/V at 2.35 V (Design review of the plan, second round, case S4).
The extraction therefore tabulates, for every geometry, corner and temperature, the shift of the
gate voltage per volt of drain voltage at constant current (DIBL, mV/V) and gds/ID (1/V), at
VDS = 0.5, 1.0, 1.5, 2.0 and 2.5 V, at inversion levels of 0.1 and 10. The table is
data/g5v0d10v5_drain.csv. At constant current dVG/dVD = -gds/gm, so DIBL is gds/gm, with gm/ID from
two gate voltages a step either side and gds/ID from neighbouring drain voltages. The line budget
integrates it along each device's drain voltage path. An excerpt for MN3's segment at tt and 27 C:

======== ===== ============= ============= ============= ============= =============
Segment  Level VDS 0.5 V     1.0 V         1.5 V         2.0 V         2.5 V
======== ===== ============= ============= ============= ============= =============
n8l20    0.1   PENDING       PENDING       PENDING       PENDING       PENDING
n8l20    10    PENDING       PENDING       PENDING       PENDING       PENDING
======== ===== ============= ============= ============= ============= =============

(PENDING(extract): DIBL in mV/V and gds/ID in 1/V from data/g5v0d10v5_drain.csv once that run has
finished.)

Pictures of the fits
--------------------

``make figures`` runs the sweeps bench (``signoff sim signoff/nutbias.toml sweeps --schematic
--corner tt --at temp=27``, nutbias/sweeps.py), which sweeps the gate and the source of one nfet and
one pfet segment of the cell. It then writes data/source_fit_tt.csv and the two pictures below with
doc/figures/devices.py. The fitted curves take their values from data/g5v0d10v5.csv where it exists.
Until then the gate values come from data/acm_tt.csv and the source values from
data/source_fit_tt.csv, our own minimal source fit (below), and the legend names the file used.

.. figure:: figures/nfet_n1l20_tt27.png

   n1l20 (1 um by 20 um, the segment of MN1, MN2 and MN7) at tt and 27 C, from ``make figures``.
   Left: ID and gm/ID against VG from ngspice (black) and from the gate values of data/acm_tt.csv
   (red). Right: ID and gms/ID against VS at five gate voltages, with the source values of
   data/source_fit_tt.csv dashed. gms/ID peaks near 26 /V, against 1/phit = 38.7 /V.

.. figure:: figures/pfet_p8l20_tt27.png

   p8l20 (8 um by 20 um, the segment of the mirrors) at tt and 27 C, in magnitudes, from
   ``make figures``, drawn as the nfet picture with four gate voltages.

The gate fit follows ngspice from the leakage floor to about 1 uA, and the local slope of the kit's
curve bends around the fitted 1/(n phit), because the model has no constant slope factor in weak
inversion. In the source sweeps gms/ID never reaches 1/phit. Each gate voltage on its own fits the
window to 3.2 % (nfet) and 1.4 % (pfet).

Our own source fit
~~~~~~~~~~~~~~~~~~

nutbias/sourcefit.py is a minimal stand-in for the source rows of data/g5v0d10v5.csv, so that the
SCM test and the pictures could be made before the extraction had run. It fits relation (4) at
each gate voltage of the sweeps bench (1.0 to 2.0 V for the nfet, 1.25 to 2.0 V for the pfet) over
1 to 100 nA, takes n and VT0 from a straight line of VG against VP, and averages I_S (geometric
mean) and k over the gate voltages. It covers n1l20 and p8l20 at tt and 27 C only
(data/source_fit_tt.csv):

======= ====== ======= =========== ====== ================= ===========
Segment n      VT0 (V) I_SH (nA)   k      peak gms phit/ID  worst error
======= ====== ======= =========== ====== ================= ===========
n1l20   1.340  0.904   190.2       1.396  0.662             15.3 %
p8l20   1.263  1.126   72.6        1.418  0.730             17.1 %
======= ====== ======= =========== ====== ================= ===========

Its combined values miss the extraction's 5 % bound by a wide margin, because VG against VP is not
a straight line and I_S falls by 7 % (nfet) and 19 % (pfet) over the gate voltages. The extraction
reads the values at VP = 0 instead. The stand-in must give way to data/g5v0d10v5.csv, and
nutbias.scmtest and doc/figures/devices.py take that table as soon as it exists.

The SCM test of the two methods
-------------------------------

``make scm-methods`` (nutbias/scmtest.py) runs SCM1 of the cell on its own. The bench
(``signoff sim signoff/nutbias.toml scm_methods --schematic --corner tt --at temp=27``) takes the
twelve MN1 and eight MN2 segments from the cell's netlist, feeds ID2 into the diode MN2 with one
current source and a second ID2 into X, so that MN1 carries 2 ID2, and reads VX and VG1 at three
currents. The currents put i_f1 at 3, 17.55 (the first sizing) and 100 with the gate values. The
same SCM is then solved with (7) to (9) with each set. The source set puts k phit in place of phit
in (8) and (9), and VG = VT0 + n VP. The last two columns turn the question round: they give the ID2
that the relations need to produce the simulated VX, which is what the loop asks of SCM1, since
the loop sets VX.

=========== ============ ======= ====== ============ ============ ==================
ID2 (nA)    VX sim (mV)  Set     i_f1   VX ACM (mV)  VX error     ID2 at sim VX (nA)
=========== ============ ======= ====== ============ ============ ==================
0.855       69.27        gate    3.00   46.76        -32.5 %      3.92
5.0         118.10       gate    17.55  75.10        -36.4 %      16.52
28.5        258.86       gate    100.0  148.57       -42.6 %      98.30
0.855       69.27        source  2.88   64.74        -6.5 %       1.20
5.0         118.10       source  16.82  103.30       -12.5 %      7.31
28.5        258.86       source  95.88  203.58       -21.4 %      49.30
=========== ============ ======= ====== ============ ============ ==================

The gate set is data/acm_tt.csv (n1l20: I_SH = 182.3 nA, n = 2.044, VT0 = 0.888 V). The source set is
our own fit of data/source_fit_tt.csv (I_SH = 190.2 nA, n = 1.340, VT0 = 0.904 V, k = 1.396), since
data/g5v0d10v5.csv had not been written when the table was made. The table with VG1 is
data/scm_methods.txt. PENDING(extract): the source rows of data/g5v0d10v5.csv, entered by
``make scm-methods`` once that table exists.

The tool uses the source set for the SCMs. It cuts the VX error at the design point from 36 % to
12.5 % and the current error at the simulated VX from a factor of 3.3 to 46 %. The gap of the first
sizing was mostly the factor k. With k = 1.4 the relations still read low, and more so at high
levels. The rest of the gap sits on the triode side of MN1. ``make figures`` also sweeps the drain
of one n1l20 segment at VG = 1.1 V with the source at ground (data/triode_n1l20_tt.txt). Relation
(1) with i_r from the drain, as (6) uses it, gives the current at small VDS:

============ ============================ ========= ==========
VDS (V)      ngspice ID / ID(2 V)          gate set  source set
============ ============================ ========= ==========
0.01         0.074                        0.130     0.094
0.05         0.336                        0.544     0.414
0.10         0.588                        0.844     0.698
0.20         0.869                        0.994     0.954
============ ============================ ========= ==========

The kit's device leaves the linear region more slowly than either set predicts, so MN1 carries less
at a given VX than (6) says, and VX must rise to pass 2 ID2. The same k serves the drain side in
(4), and the source sweep alone cannot see this. The prediction check of the next step must show
how much of it is left in the whole loop, where SCM2 is built the same way (a triode n1l20 under a
lifted diode) and may err in the same sense.

With the source set, SCM1 of the first sizing at 5 nA comes out at i_f2 = 4.21, i_f1 = 16.8 and
VX = 103.3 mV, against 75.1 mV with the gate set and 118.1 mV in ngspice. The whole hand sizing of
doc/sizing.rst has not been recomputed with the source set here. SCM2 needs the source rows of
n6p3l20, and nutbias.loop does not yet carry k.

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
