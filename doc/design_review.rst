Design review
=============

The plan of the symmetric reference was broken on purpose before design work started, by working
concrete cases through it by hand. This table keeps each case that held, with its fix and the test or
run that covers it. A case whose test is not built yet names the step of the plan that builds it.

The order of work referred to below is: (1) symmetric cell through schematic, layout and sign-off,
(2) remaining testbenches, start-up residual check and design faults, (3) ACM and SCM library,
(4) per-corner extraction, (5) prediction check, (6) tool-sized cell with common-centroid layout,
(7) simple cell, (8) 500-sample Monte Carlo, crossing runs and datasheet, (9) bias tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Doubling MP3 or MP4 moves the output only to 7 to 10 nA, inside the 5 to 20 nA row, and MP2
       is caught only at some sizings.
     - high
     - The mirror fault doubles MP1. MP3 and MP4 are listed as cases the row cannot catch, and the
       tool prints its prediction for all four.
     - Fault double_pmos_mirror doubles MP1 in the design file. In the whole signoff run of step 2
       the output fell to 0.35 to 2.28 nA at all 21 corner and temperature points after extraction,
       and the output current row caught it. The hand relations predict 1.59 nA at tt and 27 C
       (First sizing of the symmetric reference, section Design faults). The same section gives the
       hand prediction and the schematic figures at 15 points for MP2, MP3 and MP4 doubled and for
       MP3 and MP4 at half width. MP2 doubled leaves the row at 14 of the 15 points. The row cannot
       catch MP3 or MP4 doubled (hand 11.42 and 11.50 nA, schematic 5.41 to 9.51 nA) or at half
       width (hand 12.14 and 18.71 nA, schematic 6.88 to 13.53 nA), and these four stay listed as
       faults that no row catches. The prediction check (``make predict-check``, Predictions of the
       tool against ngspice, section The mirror case) gives the tool's prediction of MP1 to MP4
       doubled against ngspice at tt and 27 C: 1.906, 38.81, 10.52 and 10.05 nA against 1.418,
       25.11, 7.665 and 7.705 nA. All four miss by 30 to 55 % and are listed in signoff/pending, while
       the ratios to the drawn cell agree to about 4 % for MP1, MP3 and MP4. Survivors of a random fault
       draw (widths halved or doubled, operating point at tt 27 C, sf -40 C and fs 85 C), each left
       inside every row: MP3 doubled (7.75 nA) and MP4 doubled (7.74 nA), and MS2 at half width
       (row 25). The draw of the fourth review round (seed 122526, widths halved or doubled on the
       schematic, tt, sf and fs at -40, 27 and 85 C, the dc and lowvdd benches, and the start-up
       benches for start-up devices) left one output unit at half width (MPO_U1, output 5.93 to
       9.24 nA) inside every row. MP3 at half width was caught only by the slope at 2.2 V, which
       signoff/pending already lists, so CI would not catch it. MS1 doubled, MS3 at half width and
       MS6 doubled moved no figure. These are that review's figures and were not run again here.
   * - 2
     - With the start-up removed, the current 4 ms after the event is near zero, so 90 % of it is
       reached at once or the measure fails and voids the run.
     - high
     - Times count from the start of the event against 90 % of the larger of the final current and
       5 nA, and the testbench prints 4000 us when the level is never reached. The fault has entries
       on startup_final and startup_release.
     - The startup testbench (``tb/startup.spice``) applies the rule under signoff, and
       tests/test_benches.py checks it on stand-in cells. In the whole signoff run of step 2, fault
       no_startup was caught by startup_final (0.0024 to 0.0047 nA at all 84 final currents) and
       no_startup_release by startup_release (4000 us at all 42 points).
   * - 3
     - A simulated VDDmin taken at 90 % of the 3.3 V current measures line regulation instead of
       the knee.
     - medium
     - The simulated VDDmin is the knee, the lowest supply within 10 % of the line fitted between
       2.2 and 3.6 V.
     - ``make predict-check`` takes the knee from a DC sweep down from 3.6 V, and a knee search that
       finds no knee fails (tests/test_predict.py). Over the twelve tool-sized cells the predicted
       VDDmin is within 10.3 % of the knee (median 5.2 %), and the knees lie at 1.15 to 1.22 V
       (Predictions of the tool against ngspice).
   * - 4
     - Using (11) for SCM2 with MN7 near i_f7 = 0.5 puts VY 2.5 mV high and the loop at 7.1 nA
       instead of 5 nA.
     - medium
     - Both SCMs are solved with the full relations (7) to (9).
     - ``nutbias.topology`` sizes SCM2 and ``nutbias.loop`` solves it with the full relations. For the
       first sizing they give i_f7 = 1.179 and i_f8 = 0.0824, with VY 6.3 mV above the value of (11)
       (tests/test_topology.py; First sizing of the symmetric reference, section Sizing by the
       tool).
   * - 5
     - Holding only vbp leaves vbn 79 mV below its running value, so the release does not start from
       zero.
     - medium
     - vbn is a port, and the testbench holds vbp at vdd and vbn at vss for 1 ms before the release.
     - The startup testbench holds both through switches from 4 to 5 ms. After extraction the
       release took at most 0.71 us (ss, 85 C, 2.2 V) in the whole signoff run of step 2.
   * - 6
     - No binding row starts the cell at 2.2 V. At ss and -40 C a start-up path of two devices in
       series has about 50 mV of overdrive, and the DC rows still pass.
     - high
     - The start-up rows run at 2.2 and 3.3 V, and a row holds the output current at 2.2 V.
     - The start-up branch pulls vbp down through one nfet (MS1), whose gate a regenerative native
       pair lifts, so the path no longer stacks two thresholds. In the whole signoff run of step 2
       the extracted cell started at 2.2 and 3.3 V at every corner and temperature, at most 18.5 us
       after the ramp (ss, -40 C, 2.2 V), and output_current_2v2 was met with 6.08 nA at the least
       (sf, -40 C) (Testbenches of the symmetric reference, section Results after extraction).
   * - 7
     - A settled start-up that takes 0.5 nA from vbp raises the output by about 20 %, and a 3 pA leak
       at tt becomes about 1 nA at ff and 85 C.
     - high
     - The residual current into vbp and vbn must stay below 50 pA at ff, 85 C and 3.6 V.
     - ``make startup-check`` holds the residual into vbp and vbn to 50 pA at ff, 85 C, 3.6 V on the
       schematic, and compares it with the output shift that it causes. The committed run
       (``data/startup_residual_schematic.txt``) gives 8.01 pA from vbp and 0 pA into vbn. The
       start-up sweep (``make startup-sweep``, in ``make test``) holds MS1's current from vbp to
       50 pA at every corner and temperature at 3.3 and 3.6 V on the extracted netlist and gives at
       most 8.3 pA at ff, 85 C, 3.6 V, and 12.6 pA at sf, 85 C, 3.6 V
       (``data/startup_sweep_extracted.txt``; First sizing of the symmetric reference, section
       Start-up branch).
   * - 8
     - The mismatch budget from (13) alone misses the whole-loop sensitivity, which is 1.1 to 1.5
       times higher and grows by 1.29 at -40 C.
     - high
     - Sensitivities come from the whole loop at -40 C, and the mismatch row runs at -40, 27 and 85 C.
     - ``nutbias.mismatch`` takes the sensitivity of the whole loop to each device's threshold at
       -40 and 27 C. For the present design it predicts 0.0517 and 0.0401 against signoff's 0.0370
       and 0.0309 at tt (data/budget_first_sizing.txt, tests/test_mismatch.py); on the first sizing
       MN3's whole-loop term was 1.32 times (13) alone (the same table at 0ed6174). The signoff
       mismatch row runs at tt, ss and ff and is met. The prediction check
       compares both (13) and the whole loop with a 1 mV source at MN3's source in ngspice. In the
       three symmetric cells the whole loop is 1.16 to 1.90 times (13) and within 27 % of
       ngspice, where (13) alone misses by 36 % at i_f1 = 3 (Predictions of the tool against
       ngspice).
   * - 9
     - At alpha = 16 MN8 needs about 5,400 um2 of gate, and charging G2 at 5 nA takes 0.93 ms.
     - high
     - The tool reports C dV / I of every node at the slow cold corner and rejects a sizing where one
       node takes more than 40 % of the start-up limit.
     - ``nutbias.budget`` rejects a sizing whose slowest node takes more than 400 us, with cases just
       past and under the limit (tests/test_budget.py). The first sizing's slowest node is vbn at
       243.5 us with phit at -40 C and the tt table, and g2, with MN8 at 126 um2 of gate, takes
       53.8 us. The sf and fs corners wait for the per-corner extraction, step 4.
   * - 10
     - A predicted 4.5 % leaves no room for model tolerance and the spread of a 40-sample sigma.
     - medium
     - The predicted target is 4.0 %, and the row counts as met only after 500 samples show 5.0 %.
     - make mc500, step 8. Not built yet.
   * - 11
     - CI time was not shown to close on two cores.
     - open
     - The first issue measures .ci/run pinned to two cores against a budget of 45 minutes.
     - A clean clone's ``taskset -c 0,1 bash .ci/run`` took 87 s at the commit of step 1 that
       brought the regenerative start-up branch; later times are in the closing notes. With the sweep and the latch check in ``make test`` it took
       523 s at the commit that closed the second review's cases (8.7 minutes against the budget of
       45), with other work on the remaining cores. With the extraction check, the prediction check
       and its fault it took 1046 s (17.4 minutes) at the commit that built the prediction check.
       With the prediction check at four places, the level tables and the larger extraction check
       it took 1827 s (30.5 minutes) at the commit that read every device at its level (ccac448), on
       a clean clone with an empty HOME, ending SIGNOFF OPEN with 7 of 7 faults caught, and 1731 s
       (28.9 minutes) at d192cc4, with the factor on phit integrated along each channel. With the stack
       current table, its checks and the larger drain deck it took 963 s (16.1 minutes) at 8e7f7e9,
       passing every check of ``make test`` and ending SIGNOFF OPEN with 7 of 7 faults caught, with
       no other work on the machine for most of the run. With matched groups in whole units and ``make predict-sigma`` it
       took 1477 s (24.6 minutes) at cbbab29, a clean clone with an empty HOME pinned to two cores,
       passing every check of ``make test`` (1203 tests) and ending SIGNOFF OPEN with 7 of 7 faults
       caught, with other work on the remaining cores. With the landing sizer, the larger tables and
       the fifteen-point tests it took 1819 s (30.3 minutes) at adde815 the same way (1325 tests),
       ending SIGNOFF OPEN with 7 of 7 faults caught, with the rest of the machine idle for most of
       the run.
   * - 12
     - The bias tree raises the load on vbp from 6 to 22 pfet units and may slow the start-up.
     - open
     - A stretch row times the start-up with the tree attached.
     - Bias tree, step 9. Not built yet.
   * - 13
     - The start-up time taken at the first crossing of the 90 % level passes a cell whose current
       spikes through the level early and settles later, or falls back to zero. In our prototype
       ramp transients, the displacement currents of the ramp crossed the level within 2 us, long
       before the core settled.
     - high
     - t90 is the last upward crossing of the level within each 4 ms window, and the testbench prints
       4000 us when iout is below the level at the end of the window.
     - The rule is written in ``nutbias/startup.py`` and in the startup testbench, which signoff
       judges. Both are tested on made-up waveforms, among them this case (a kick at 50 us, a fall to
       2 nA, the level regained near 2 ms), and the bench's figure equals the module's on it
       (tests/test_benches.py).
   * - 14
     - A start-up branch that regenerates (its pull-up grows with the node it lifts) has a second
       resting state with the core running, if the device that senses the running core sinks less
       than the pull-up gives part way up. Found in this issue's own mismatch run, not in the plan:
       the full signoff run of the first regenerative branch gave a sigma/mean of 0.103 at tt and
       85 C, and ``signoff sim signoff/nutbias.toml dc --corner tt --samples 40 --at temp=85`` then
       showed 3 of 40 samples resting there with 570 to 670 nA of supply current.
     - high
     - The sense device MS2 must sink at least twice what MS4 gives at every forced su, with the core
       in the loop, at every corner and temperature. The factor of 2 holds three sigma of mismatch
       and leaves room for model error (First sizing of the symmetric reference, section Start-up
       branch). The first sizing keeps a least ratio of 5.35.
     - ``tb/startup_latch.py`` (``make startup-latch``, in ``make test``) runs through ``signoff sim``
       on the extracted netlist at every corner and temperature and fails under the margin, with
       tests in tests/test_startup_latch.py. Tables: ``data/startup_latch_extracted.txt`` and
       ``data/startup_latch_schematic.txt``. The first regenerative branch
       (tests/cases/design_first_regenerative.toml) fails it with a least ratio of 0.44 on the
       schematic.
   * - 15
     - A design-time script that can't fail: the start-up sweep and the latch check ended with status 0
       whatever they measured, so a latched branch (least ratio 0.46) or a cell that never started
       (4000 us, 0.002 nA, 500 pA from vbp) passed (second review of the first landing, case 1).
     - high
     - Both scripts hold their limits (t90 at most 1000 us after each event, a final current from 5
       to 20 nA, at most 50 pA from vbp, a least latch ratio of at least 2) and exit non-zero past
       them with the corner, temperature, supply and figure.
     - tests/test_startup_sweep.py and tests/test_startup_latch.py, with cases just past and inside
       every limit. ``make startup-sweep`` and ``make startup-latch`` run in ``make test`` on the
       extracted netlist. The first regenerative branch (tests/cases/design_first_regenerative.toml)
       fails the latch check with a least ratio of 0.44.
   * - 16
     - The guard ring check passed a ring that guards nothing: with the diffusion layer cleared it
       printed "0 nmos gates inside" and PASS (second review, case 2).
     - high
     - The check counts the gates inside each ring against the design file's nfet or pfet segment
       instances, and tells dummies apart by one net on gate and diffusions.
     - tests/test_guard_ring.py: cleared diffusion, a gate outside its ring, one gate too many or too
       few, and the real layout (30 and 15 segments, 8 and 2 dummies) against the design file.
   * - 17
     - The start-up sweep's ss and ff points were not signoff's: its plain ``.lib`` header and its
       own ngspice settings gave 9.484 nA against signoff's 9.54 nA at ss, -40 C (second review,
       case 3).
     - medium
     - The sweep and the latch check run as command benches through ``signoff sim`` with signoff's
       own header and settings.
     - Their tests compare one ss and one ff point with signoff's dc to within 0.1 %. The committed
       tables differ by at most 0.025 % (First sizing of the symmetric reference, section Start-up
       branch).
   * - 18
     - The slope at 2.2 V was listed only as an unbuilt testbench while plain sweeps already gave
       11.3 to 13.3 %/V at -40 C (second review, case 4).
     - high
     - The lowvdd testbench measures it under signoff, and signoff/pending gives the worst figure and
       where it occurs.
     - The whole signoff run of step 2: 13.27 %/V at sf, -40 C, 10 of 21 points over the limit. The
       tool sizes against the line budget in step 6.
   * - 19
     - Figures in the sizing notes came from uncommitted prototype decks and scratch builds, and
       i_f7 = 1.16 with i_f8 = 0.08 does not carry 2I through MN7 (second review, case 5).
     - medium
     - Prototype figures were re-run and committed or removed, and i_f7 is 1.18 from the full
       relations.
     - The sizing notes name a committed data file or a signoff run for each figure, and
       tests/test_topology.py holds i_f7 = 1.179.
   * - 20
     - MP3 or MP4 at half width leave the output inside every row (9.45, 6.88 and 11.26 nA, and
       11.34, 8.13 and 13.53 nA, at three points of a random fault draw; second review, case 6).
     - medium
     - None in the circuit: the row can't tell them from a good cell over the corners. They are
       listed with row 1.
     - First sizing of the symmetric reference, section Design faults (hand 12.14 and 18.71 nA,
       schematic 6.88 to 13.53 nA at 15 points).
   * - S1
     - Read at the single point i_f = 3, the source sweep is ill defined on this kit, and VP moves by
       over 100 mV with the crossing taken.
     - high
     - The whole relation (4) for ID against VS is fitted at each gate voltage over 1 to 100 nA, and
       a fit with more than one solution fails.
     - Per-corner extraction, step 4, with its synthetic-curve and hand-fit tests.
   * - S2
     - A self-biased cascode does not fit at 2.2 V at sf, -40 C, and a PMOS cascode leaves MN3's own
       drain term.
     - high
     - Only separately biased cascodes, with their bias in the supply and start-up budgets, and a
       review before one is drawn.
     - The tool-sized cell, step 6, with headroom checked at sf and fs at -40 C.
   * - S3
     - A start-up trigger that keeps its zero-state current spreads by three decades over
       temperature, so a trigger sized for 2 nA hot takes 2 to 7 ms cold.
     - high
     - The settled branch is held to 2 nA at tt, 27 C and 5 nA everywhere, and the least trigger must
       regenerate within 0.4 ms at ss, sf and fs, -40 C, 2.2 V.
     - The present branch is cut off by vbn once the core runs. The settled branch current and the
       trigger time are measured in the tool-sized cell, step 6. The startup rows are met now.
   * - S4
     - One drain-sensitivity value per device cannot predict both line regulation and the slope at
       2.2 V.
     - medium
     - The drain sensitivity is tabulated against VDS from 0.5 to 2.5 V and integrated along each
       device's path.
     - Per-corner extraction, step 4 (the table, now at VDS up to 3.5 V and with the share that a
       stack keeps), and ``make predict-check`` (line regulation and slope at 2.2 V of the three
       symmetric cells against simulation at four places). With the stack shares of drain sensitivity
       and of current, each channel tied to the row it was read at and the loop solved at each supply,
       the median error is 2 to 8 % at every place, and the worst, symmetric_if3 at tt27, reads 21
       and 24 % low. Held one drain at a time in ngspice (exploratory runs, not committed), each of the five drain terms that the tool
       models for symmetric_if10 agrees with the kit within 0.15 %/V at tt27 and ff85, MN3's being the
       largest gap, and the start-up device MS1, which the loop leaves out, adds 0.07 and 0.15 %/V (Predictions of the
       tool against ngspice, sections The model and Results).
   * - S5
     - Charge left after a supply interruption held su low for milliseconds at ss, -40 C.
     - high
     - An 8 um MS16 couples supply rises of 1.3 V or more onto sg; MS11 pulls vbp until g1 catches
       up.
     - All startup_return rows.
   * - R1
     - A 200-sample Monte Carlo inside the prediction check, and a swap fault that reruns the whole
       check, would take CI past its 60 min limit.
     - high
     - The swap fault reruns only the tt 27 C part (``make predict-check-tt``). The Monte Carlo
       figure gets its own target, step 5 continued.
     - The [[fault]] entry swap_inversion_levels runs ``make predict-check-tt``; on a patched copy it
       failed with the expected line (Predictions of the tool against ngspice, section The fault).
       CI time is row 11.
   * - R2
     - Predictions held only at tt 27 C let a slope predicted 70 % low at a cold corner through, and
       one key per cell and figure cannot hold a miss at two places.
     - high
     - The check covers ss -40 C, sf -40 C and ff 85 C as well, keyed ``predict:CELL@PLACE:FIGURE``,
       and the worst error of each figure at each place is recorded for the sizing margin.
     - ``make predict-check`` at four places; the medians and worst errors are in Predictions of the
       tool against ngspice, section Results.
   * - R3
     - Every matched group shares one gate net and only the ports are labelled, so a centroid check
       that groups by gate net finds one device per group and passes, and one that reads membership
       from the placement script passes two identical segments that swap wiring.
     - high
     - The centroid check takes membership from the layout's connectivity, following each series
       chain to the net that only its device has, and x, y, g1 and g2 are labelled. A test swaps the
       wiring of two identical segments and must fail.
     - The common-centroid layout, step 6. Not built yet.
   * - R4
     - SCM2 is one n1l20 segment for MN7 beside one free-width segment for MN8, which no layout can
       give a common centroid, and rounding S8/S7 afterwards moves VY by about 1.2 mV, 5 to 6 % of
       the output.
     - high
     - Every matched group is sized in whole units of one shared segment from the start. The tool
       solves its loop with the rounded units and prints the move from the unrounded point. For SCM2
       it tries MN7 in up to four parallel units and keeps the pair that lands within 2 % with the
       shortest stack, and it warns where none does. A width between table rows serves a whole group.
     - ``nutbias size`` refuses to write a design file with a group drawn from unlike segments
       (tests/test_size.py, with a patched rounding). The same tests size the prediction check's
       twelve points at all 15 corner and temperature points and find every group whole, and
       tests/test_topology.py holds the rounding at 6.49 and 6.51 units, the sign of the move and a
       hand calculation of it (+6.2 % for 6.657 to 7 units). tests/test_loop.py finds the rounded
       cell's current again with ``nutbias.loop`` to 0.02 % (First sizing of the symmetric
       reference, section Matched groups in whole units). The drawn cell keeps its hand-sized SCM2
       until the tool sizes it, step 6.
   * - R5
     - signoff drops a pending row as soon as nothing fails under it, so one lucky 40-sample draw
       closes mismatch (the hand-sized cell at 5.84 % passed 0.06 on three of five seeds), and a
       redraw that renumbers the extracted devices can fail CI with the circuit unchanged.
     - high
     - 500 samples at tt -40 C on the extracted cell run beside signoff's row, and above 5.0 % the
       own row ``mc500`` stays pending with that figure. The layout step reports the 40-sample figure
       before and after, and a 200-sample figure after.
     - ``make mc500``, step 8, with the own row ``mc500`` in signoff/pending until then. Not built
       yet.
   * - 21
     - The mismatch budget decides the size of the cell but was never held against Monte Carlo. The
       first sizing's budget predicted 0.0736 at tt and -40 C where 200 samples of the extracted cell
       gave 0.0584 (review of the level-read prediction model).
     - high
     - The tool's sigma/mean of the prediction check's three symmetric cells is compared with a
       fixed-seed 200-sample run of their operating point through ``signoff sim`` at tt and -40 C,
       with the check's 25 % limit and misses listed as ``predict:CELL@tt-40:sigma``, in a target of
       its own that ``make test`` runs once and the swap fault never reruns (R1).
     - ``make predict-sigma`` (tests/test_montecarlo.py for the statistic, a hand sum of the Pelgrom
       terms and failed or missing samples); results in Predictions of the tool against ngspice,
       section Mismatch of the output current.
   * - 22
     - The tool draws matched devices from unlike segments (SCM2 as one n1l20 segment beside one
       free-width segment), which no layout can give a common centroid (same review).
     - high
     - Matched groups in whole units of one shared segment, as R4.
     - As R4.
   * - 23
     - The tool refuses ordinary widths at some corners: at ff and 85 C it refused MN8 at W = 2.83 um
       with "the table needs a row near this width" (same review).
     - medium
     - A width between two rows of one length is read in 1/W between them and refused only where a
       reading linear in W differs from it by more than 2 % of I_SH, or outside the rows held. Every
       core device now belongs to a matched group, so such a width is the group's shared segment.
     - tests/test_params.py (a width by hand, the 2 % spread just inside and just past in both row
       orders, widths outside the rows, and the 6.3 um row of the kit read from the 4 and 8 um rows at
       all 15 corner and temperature points within 1.92 % in I_SH) and tests/test_topology.py (SCM1
       at 2.83 um at ff and 85 C).
   * - 24
     - The README's ``python -m nutbias.cli`` and ``nutbias size`` fail after ``make`` (scipy missing,
       no ``nutbias`` on the PATH), and its example said that it repeats the first sizing, which it
       did not for MN8 (4.75 um against the drawn 6.3 um) (same review).
     - low
     - The README calls ``.venv/bin/nutbias`` and ``.venv/bin/python``, or the activated environment,
       and says how the tool's SCM2 differs from the drawn one.
     - No test. After ``make`` in this step's checkout, ``.venv/bin/nutbias size`` with the README's
       example and ``.venv/bin/python -m nutbias.cli schematic design/sbcs_symmetric.toml`` ran.
   * - 25
     - The random fault draw ran no start-up bench, so MS2, the start-up sense device on vbn, at half
       width was never tested (same review).
     - medium
     - None in the circuit. MS2 at 1 um was run through the start-up sweep and the latch check on the
       extracted cell and the schematic, and through the dc and startup benches. It survives: every
       start-up limit and specification row holds at every corner, temperature and supply, and the
       least latch ratio of MS2's current to MS4's falls from 5.35 to 2.60 against the margin of 2
       (fs, 85 C, 3.6 V, su at 0.3 V), with the final current still 6.078 to 11.272 nA. It is listed
       with row 1 as a fault that no check catches. The same run found that a cell sized by the
       tool, which copies the drawn start-up branch unchanged, can sit under the margin:
       simple_k8_if3 of the prediction check has a least ratio of 1.44 at ff, 85 C, 3.6 V with MS2
       at 2 um, and the latch check runs on the drawn cell only.
     - ``make startup-sweep`` and ``make startup-latch`` (``tb/startup_sweep.py run``,
       ``tb/startup_latch.py run``, and both with ``--schematic``) on a copy of the project with MS2
       at 1 um, and ``signoff sim signoff/nutbias.toml dc`` at every corner and temperature and
       ``startup`` at ss, sf and fs at -40 C and 2.2 V. Not in CI. The latch check of tool-sized cells
       is not built.
   * - L1
     - Scaling only the width of SCM1's shared segment cannot land nine of the prediction check's
       twelve cells: they would need 0.32 to 0.71 um, below the tables' 1 um and the kit's bin
       change, where the model misses by 6 to 9 % (fourth review round).
     - high
     - ``nutbias size`` lands its plan with the running-point model. SCM1 is a small pair of whole
       counts, scaled in whole series segments equal on MN1 and MN2, and the last fine step moves the
       width of the shared segment between 1 and 2 um. The free ratio (S2/S1 of the simple cell,
       S8/S7 of the symmetric cell) is searched for the asked i_f1 (First sizing of the symmetric
       reference, section Landing on the request). The 1 and 2 um nfet rows of 20 um are tabulated
       to 200 segments in series, which the simple cells at i_f1 = 30 need.
     - tests/test_landing.py (a first plan three times off lands within 2 %, the scale moves the
       right way in both directions, a request below the band and one above it fail, the landed
       running point by hand). ``make predict-check`` lands all twelve cells within 0.4 % of 10 nA
       at tt27 (the figure ``landing``), and ngspice puts them at -19.1 to +8.1 % of it
       (Predictions of the tool against ngspice, section Landing).
   * - L2
     - The output goes as W to a power of 1.1 to 3, so a pass that scales the width by the error
       diverges for the steeper cells (fourth review round).
     - high
     - A bracketed root in ln W, its steps set by the power that the last two points show, and the
       passes counted and printed.
     - tests/test_landing.py (a stub output in W to the power 2.4, on which a proportional pass
       diverges and the root lands at 1.5 um).
   * - L3
     - A cell landed on 10 nA at tt 27 C sits near the 5 nA floor of the output row at sf -40 C
       (fourth review round).
     - high
     - The corner search of the next step chooses the request. This step measures the spread.
     - ``make predict-spread`` (data/predict_spread.txt): the three landed symmetric cells run at
       0.873 to 1.075 of their tt 27 C output over the 15 points, lowest at ss -40 C and highest at
       ff 85 C, and symmetric_if30 simulated at sf and fs, -40 C comes within 2.5 % of the model at
       3.3 and 2.2 V (Predictions of the tool against ngspice, section Spread over corners). The
       choice of the request is not built.
   * - L4
     - Two of the 15 points could not be read: one zero stack share in a geometry that no cell
       uses refused fs 85 C, and MN4 sat below the drain table's 0.5 V (fourth review round).
     - high
     - The extraction leaves out a row that its reader refuses and lists it, a refused row stops
       only a device read from it, the drain table starts at 0.3 V and the level table at 0.003, and
       the sizer stays inside the stack tables (Device parameters from the kit's models).
     - tests/test_places.py (the drawn cell and the check's three landed symmetric cells predicted
       at all 15 points, MP1 doubled below level 0.01), tests/test_params.py and
       tests/test_supply.py (a bad row in an unused geometry, one in a used geometry, a stack past
       the table), and ``make extract-check``.
   * - L5
     - The speed budgets leave no room for a corner search (fourth review round).
     - medium
     - The step "A running point fast enough for a corner search": the tables parsed once a process
       for every place, the search of the running point over arrays with the same passes, and a
       screen of candidates for the corner search.
     - Partly met. ``make bench-predict`` (data/bench_predict.txt, bce43a6, one core) gives 1.00 s
       for the tables of the 15 places (14.55 s before), 43 ms for the current at tt27 (0.513 s) and
       263 ms for every figure (4.369 s), against the budgets of 20 and 200 ms, and one ngspice
       operating point of the same cell took 1.22 s. Both stay over because the same answers need
       the first solver's 44 level passes for a current (Predictions of the tool against ngspice,
       section Run time). The screen is ``nutbias.screen.screen``, tested in tests/test_screen.py
       (a candidate just inside and one just outside the bounds at one point in both orders, each
       bound at and just past a candidate's least and greatest output, a candidate without a running
       point reported as unsolved, missing and garbled tables, and every figure for the inside
       candidates only). The same answers are held by tests/test_same_answers.py, and ``make
       bench-size`` takes 1.9 to 2.5 s a run against its goal of one second.
