# nutbias

nutbias sizes, draws and signs off nanoamp self-biased current references on the SKY130 thick-oxide devices, for always-on 3.3 V domains. The reference cell is the self-biased current source built on a self-cascode MOSFET, sized with the ACM inversion-level method. The default cell, `sbcs_symmetric`, sources about 12 nA (12.27 nA at tt, 27 C and 3.3 V in First sizing of the symmetric reference) from a core current of half that, and 9.46 to 14.17 nA over the corners and temperatures (Testbenches of the symmetric reference, section Results after extraction).

Every size comes from one design file (design/CELL.toml). The schematic, the LVS netlist and the layout are all built from it, and nothing built is committed. A device longer than 20 um is drawn as a series stack of segments, because the kit models stop at L = 20.2 um.

## Use

```
make        # builds the default symmetric reference from design/
make test   # builds every netlist and layout from source, runs the unit tests and signs off
```

`make` sets up a Python environment in .venv, writes xschem/CELL.sch and CELL.sym from the design file, has xschem write the LVS netlist build/netlist/CELL.spice, and draws build/gds/CELL.gds. `make test` also runs the unit tests and `signoff run signoff/nutbias.toml` whole. CI (.ci/run) runs `make test` and then prints signoff/pending, the list of rows that are not met yet.

The tool and its modules run from that environment, which holds numpy and scipy: call `.venv/bin/nutbias` and `.venv/bin/python -m nutbias.cli`, or activate it first with `. .venv/bin/activate`. A plain `nutbias` or `python3 -m nutbias.cli` outside it finds no `nutbias` on the PATH or no scipy.

`make startup-check`, which `make test` also runs, simulates the schematic at ff, 85 C and 3.6 V through `signoff sim` and fails when the settled start-up branch takes more than 50 pA from `vbp` or puts more than 50 pA into `vbn` (doc/sizing.rst, section Start-up branch).

`make startup-sweep` and `make startup-latch`, which `make test` also runs, are the design-time start-up sweep and latch check of doc/sizing.rst (section Start-up branch). Each drives its own command benches through `signoff sim` at every corner and temperature on the extracted cell, writes its table into build/ and fails past its limits: a t90 over 1000 us or a final current outside 5 to 20 nA after the ramp, the release or one of the releases with `vbn` held at 0.6, 0.75 or 0.9 V, more than 50 pA from `vbp` into MS1, a ratio of MS2's current to MS4's under 2, or an operating point more than 0.1 % from signoff's dc testbench at ss, -40 C and ff, 85 C. `python3 tb/startup_sweep.py run OUT --schematic` and `python3 tb/startup_latch.py run OUT --schematic` run them on the schematic, and the committed tables in data/ come from these commands.

`nutbias extract` (`make extract`) fits n, VT0 and the sheet specific current of both g5v0d10v5 devices at tt, ss, ff, sf and fs and at -40, 27 and 85 C, on a grid of segment geometries and every segment of design/, by a gate sweep and by a source sweep. It runs through `signoff sim`, so each deck carries signoff's own corner header, and writes data/g5v0d10v5.csv and the drain sensitivity in data/g5v0d10v5_drain.csv. It also reads both methods at a ladder of inversion levels (data/g5v0d10v5_levels.csv), the share of one segment's drain sensitivity that a series stack keeps (data/g5v0d10v5_stack.csv), and the share of its series-consistent current that a stack carries (data/g5v0d10v5_stack_current.csv). `make extract-check`, which `make test` also runs, repeats a fixed subset and fails when it differs from the committed tables as printed.

`.venv/bin/nutbias size` writes a design file from a core current, an output gain, a topology (`symmetric` or `simple`), the chosen levels and alpha (or K), and the per-corner tables (data/g5v0d10v5.csv by default, with its level, stack current, drain and stack tables). `--corner`, `--temp` and `--vdd` give the sizing place (tt, 27 C and 3.3 V by default). For example, `.venv/bin/nutbias size --topology symmetric --current 5n --gain 2 --alpha 4 --if1 17.6 --mn7-series 1 --out design/NAME.toml` takes the first sizing's choices, and `--k 4` with `--topology simple` sizes the simple cell. The tool first plans the cell from one parameter row per geometry, and then lands the plan on its request with the running-point model of `nutbias predict`: it searches the free ratio (S2/S1 of the simple cell, S8/S7 of the symmetric cell) for the asked i_f1, and scales SCM1 in whole series segments and in the width of its shared segment (1 to 2 um) until the predicted output lies within 2 % of gain times the core current (doc/sizing.rst, section Landing on the request). Where no candidate lands inside the tables and that width band, it says why and writes nothing. It prints the asked and the running levels side by side, the first plan's output, the passes of the model and the time, and the design file keeps them in its `[landing]` table. Every matched group (the mirrors, MN3 and MN4, MN1 and MN2, MN7 and MN8) is written in whole units of one shared segment, so that the layout can give it a common centroid, and the tool refuses to write a file where a group is not. The drawn cell's SCM2 is not a tool sizing: its MN8 is three units of a 6.3 um segment beside two units of a 1 um MN7 (S8/S7 = 9.45), a width and a ratio found in simulation. The start-up branch is copied from design/sbcs_symmetric.toml (`--template`), not sized. A landing took 1.7 to 3.6 s for the twelve cells of the prediction check, tables included (one `nutbias size` each in six worker processes on the working tree before bce43a6, not committed), and 1.9 to 2.5 s in `make bench-size` at bce43a6 (data/bench_size.txt), over that target's goal of one second.

`make predict-check`, which `make test` also runs, has `nutbias size` size nine simple and three symmetric cells at tt and 27 C, predicts their output current, VDDmin, sensitivity to VX and (symmetric cells) line regulation and slope at 2.2 V, and simulates them through the `predict` command bench of `signoff sim`. It does so at four places: tt27 (tt, 27 C) for all twelve cells and the mirror cases, and ss-40, sf-40 and ff85 (ss and sf at -40 C, ff at 85 C) for simple_k2_if10, simple_k4_if30, simple_k8_if3 and the three symmetric cells, each predicted from its place's parameter, level, stack current, drain and stack rows with every device read at its own level ("Predictions of the tool against ngspice", section The model). `make predict-check-tt` runs tt27 alone (`python -m nutbias.predict check --places tt27`). A point more than 25 % from simulation is a miss, and so is a predicted output at tt27 more than 2 % from the 10 nA request (the figure `landing`), and the check fails on a miss that signoff/pending does not list as `predict:CELL@PLACE:FIGURE` and on a listed row of a place that ran that no longer misses. The table goes to build/predict/table.txt. `.venv/bin/nutbias predict design/CELL.toml --corner sf --temp -40` prints the running point of one design file the same way: each core device's current, level and the row it was read at, VX and VY, the output at `--vdd` with the drain terms, and for the symmetric cell line regulation and the slope at 2.2 V. `make predict-figure` draws the picture of (13) from the committed table data/predict_places.txt.

`make predict-sigma`, which `make test` also runs once, holds the tool's mismatch figure against Monte Carlo. It sizes the check's three symmetric cells as `make predict-check` does, predicts sigma/mean of the output current at tt and -40 C with `nutbias.mismatch` (the kit's Pelgrom coefficients and the whole loop's sensitivity to each device's threshold), and runs the `predict_sigma` command bench through `signoff sim --samples 200` at tt, -40 C and 3.3 V on the schematics, all three cells in one deck. The figure is the sample sigma (with n - 1) over the mean of exactly 200 samples, and a missing or failed sample fails the target. A prediction more than 25 % off is a miss that signoff/pending must list as `predict:CELL@tt-40:sigma`. The swap fault reruns only `make predict-check-tt`, never this target. The committed table is data/predict_sigma.txt (`python -m nutbias.montecarlo check --out data/predict_sigma.txt`).

`make predict-spread` (`python -m nutbias.spread`), which `make test` does not run, sizes the same three symmetric cells and prints the output that the model predicts for each at 3.3 V at all fifteen corner and temperature points (tt, ss, ff, sf and fs at -40, 27 and 85 C), with the ratio of the lowest and of the highest to tt27 and where each lies. It also simulates symmetric_if30 at sf and fs, -40 C through the `predict_spread` command bench (the `predict` bench with `--spread`) and prints its output at 3.3 and 2.2 V beside the prediction. A point without a prediction or a simulated figure that can't be read fails the target. The table goes to build/spread/table.txt, and the committed copy is data/predict_spread.txt (`python -m nutbias.spread --out data/predict_spread.txt`).

`make bench-predict` (tests/bench_predict.py), which `make test` does not run, times the running-point model on the drawn cell against one ngspice operating point of the same cell through `signoff sim`: the reading of the tables of the fifteen corner and temperature points, the current at tt27, every figure at tt27 and the current at all fifteen points, each as a ratio to the operating point and, for the current and every figure, beside its budget (20 and 200 ms on one core). It is a benchmark, not a test, so it exits 0 over a budget and fails only when a step can't run. Its table is data/bench_predict.txt, and doc/predictions.rst (section Run time) gives the run that wrote it. `python -m nutbias.screen --low 8n --high 12n [--places tt27,ss-40] DESIGN ...` is the screen that the corner search builds on (`nutbias.screen.screen`): it predicts each candidate's output at 3.3 V at every point, computes every figure only for the candidates whose output stays within the bounds at every point, reports a candidate that the model can't solve as unsolved with its reason, and prints the candidate count and the time.

The schematic can be rewritten on its own with `.venv/bin/python -m nutbias.cli schematic design/sbcs_symmetric.toml --out xschem`. The files in xschem/ are generated, so edit the design file and regenerate rather than editing them. The testbenches in tb/ (dc, line, lowvdd, startup and tempco, described in doc/testbenches.rst) run by hand from the project's root with `ngspice -b tb/NAME.spice` once the netlist is built, on the schematic at tt and 27 C; `signoff run` runs them on the extracted cell at every corner.

Three studies of the device parameters run through `signoff sim` at tt and 27 C and are described in doc/extraction.rst: `make scm-methods` compares SCM1 alone in ngspice with the ACM relations under each parameter set (data/scm_methods.txt), `make pelgrom` runs 100 fixed-seed mismatch samples of matched pairs against the Pelgrom coefficients of nutbias.mismatch (data/pelgrom_tt.txt), and `make figures` draws the gate and source sweeps of one nfet and one pfet segment against their fits (doc/figures).

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 2.2 to 3.6 V, 3.3 V nominal |
| `vss` | ground | substrate and guard ring ground |
| `iout` | output | about 12 nA sourced into the load |
| `vbp` | bias | PMOS mirror gate |
| `vbn` | bias | gate of the level-shift pair |

## Tools

The flow needs these tools on the machine. None of them is part of the project.

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and the specification rows (`signoff help`) |
| ngspice | simulation of the testbenches in tb/ |
| xschem | schematic and LVS netlist |
| Magic | device cells from the kit's generators, extraction |
| Netgen | LVS |
| KLayout | placement and wiring through klayout.db, DRC |
| sky130A PDK | under $PDK_ROOT |

Python 3.11 or later is needed, and `make setup` installs numpy, scipy, klayout, pytest and matplotlib (for `make figures`) from PyPI into .venv. Only a `signoff` run whose last line is SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every failure is still listed in signoff/pending.
