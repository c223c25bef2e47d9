# nutbias: size, draw and sign off the nanoamp references

CELL ?= sbcs_symmetric
DESIGN = design/$(CELL).toml
PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup schematic netlists layout guard-check startup-check startup-sweep startup-latch bench-size \
	signoff test clean

all: netlists layout

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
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

# Wall time of nutbias size against its one-second goal, not part of make test
bench-size: setup
	$(PY) tests/bench_size.py data/bench_size.txt

signoff: netlists layout
	signoff run signoff/nutbias.toml

test: netlists layout
	$(PY) -m pytest -q tests
	$(MAKE) guard-check
	$(MAKE) startup-check
	$(MAKE) startup-sweep
	$(MAKE) startup-latch
	signoff run signoff/nutbias.toml

clean:
	rm -rf build
