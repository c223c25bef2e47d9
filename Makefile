# nutbias: size, draw and sign off the nanoamp references

CELL ?= sbcs_symmetric
DESIGN = design/$(CELL).toml
PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup schematic netlists layout guard-check startup-check startup-sweep startup-latch \
	extract extract-check predict-check predict-check-tt predict-sigma predict-spread predict-figure bench-size bench-predict figures scm-methods \
	pelgrom signoff test clean

all: netlists layout

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,figures]'
	touch $@

# Schematic and LVS netlist, both from the design file
schematic: setup
	$(PY) -m nutbias.cli schematic $(DESIGN) --out xschem

netlists: schematic
	$(PY) -m nutbias.netlist xschem/$(CELL).sch build/netlist/$(CELL).spice

# Layout from source: Magic draws the segments, klayout.db places and wires them
layout: setup
	$(PY) layout/place.py $(DESIGN) build/gds/$(CELL).gds

guard-check: setup
	$(PY) layout/checks/guard_ring.py build/gds/$(CELL).gds $(DESIGN)

# Start-up residual into vbp and vbn at ff, 85 C, 3.6 V, on the schematic through signoff sim
startup-check: netlists
	$(PY) -m nutbias.residual check --out build/startup_residual.txt

# Start-up sweep and latch margin at every corner and temperature on the extracted cell, through
# signoff sim; the committed tables in data/ are written by hand with the same scripts
startup-sweep: netlists layout
	$(PY) tb/startup_sweep.py run build/startup_sweep_extracted.txt

startup-latch: netlists layout
	$(PY) tb/startup_latch.py run build/startup_latch_extracted.txt
# Device parameters at every corner and temperature through signoff sim (17 minutes with -j 6),
# written to data/g5v0d10v5.csv, _levels.csv, _drain.csv and _stack.csv; not part of make test
extract: netlists
	$(PY) -m nutbias.cli extract

# A fixed subset of the extraction, compared with the committed tables at their printed precision,
# and its stacks simulated a second time
extract-check: netlists
	$(PY) -m nutbias.cli extract --check

# The tool's predictions against ngspice through signoff sim: twelve sized cells and the mirror cases
# at tt and 27 C, six of the cells at ss -40 C, sf -40 C and ff 85 C; every miss must stand in
# signoff/pending
predict-check: netlists
	$(PY) -m nutbias.predict check

# The same at tt and 27 C alone
predict-check-tt: netlists
	$(PY) -m nutbias.predict check --places tt27

# Mismatch of the three symmetric cells, nutbias.mismatch against 200 fixed-seed samples at tt and -40 C.
# It stays out of predict-check-tt, which the fault swap_inversion_levels reruns.
predict-sigma: netlists
	$(PY) -m nutbias.montecarlo check

# Output of the three symmetric cells at every corner and temperature from the model, with
# symmetric_if30 simulated at sf and fs, -40 C; not part of make test
predict-spread: netlists
	$(PY) -m nutbias.spread

# The picture of (13) against the simulated sensitivity, from the committed table that
# python -m nutbias.predict check --out data/predict_places.txt writes
predict-figure: setup
	$(PY) doc/figures/predict_sensitivity.py data/predict_places.txt doc/figures/predict_sensitivity_tt27.png

# Wall time of nutbias size against its one-second goal, not part of make test
bench-size: setup
	$(PY) tests/bench_size.py data/bench_size.txt

# Run time of the running-point model on the drawn cell against one ngspice operating point through
# signoff sim; exits 0 over budget. A fair run is on an idle core. Not part of make test.
bench-predict: netlists
	$(PY) tests/bench_predict.py data/bench_predict.txt

# Device pictures, the studies' source fit and the triode table, from the sweeps bench at tt and 27 C
SWEEPS = build/signoff/nutbias.sim.sweeps/spec/sweeps/tt_temp_27.0
figures: netlists
	signoff sim signoff/nutbias.toml sweeps --schematic --corner tt --at temp=27
	$(PY) -m nutbias.sourcefit $(SWEEPS) data/source_fit_tt.csv
	$(PY) doc/figures/devices.py $(SWEEPS) doc/figures data/triode_n1l20_tt.txt

# SCM1 alone against the ACM relations with each parameter set, at tt and 27 C
scm-methods: netlists
	$(PY) -m nutbias.scmtest check --out data/scm_methods.txt

# Matched pairs, 100 fixed-seed samples, against the Pelgrom coefficients of nutbias.mismatch
pelgrom: netlists
	$(PY) -m nutbias.pelgrom check --out data/pelgrom_tt.txt

signoff: netlists layout
	signoff run signoff/nutbias.toml

test: netlists layout
	$(PY) -m pytest -q tests
	$(MAKE) guard-check
	$(MAKE) startup-check
	$(MAKE) startup-sweep
	$(MAKE) startup-latch
	$(MAKE) extract-check
	$(MAKE) predict-check
	$(MAKE) predict-sigma
	signoff run signoff/nutbias.toml

clean:
	rm -rf build
