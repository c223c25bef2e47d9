# nutbias: size, draw and sign off the nanoamp references

CELL ?= sbcs_symmetric
DESIGN = design/$(CELL).toml
PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup schematic netlists layout guard-check startup-check extract extract-check bench-size signoff test clean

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

# Device parameters at every corner and temperature through signoff sim (about 5 minutes on
# three cores), written to data/g5v0d10v5.csv and data/g5v0d10v5_drain.csv; not part of make test
extract: netlists
	$(PY) -m nutbias.cli extract

# A fixed subset of the extraction, compared with the committed tables at their printed precision
extract-check: netlists
	$(PY) -m nutbias.cli extract --check

# Wall time of nutbias size against its one-second goal, not part of make test
bench-size: setup
	$(PY) tests/bench_size.py data/bench_size.txt

signoff: netlists layout
	signoff run signoff/nutbias.toml

test: netlists layout
	$(PY) -m pytest -q tests
	$(MAKE) guard-check
	$(MAKE) startup-check
	$(MAKE) extract-check
	signoff run signoff/nutbias.toml

clean:
	rm -rf build
