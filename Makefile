# eggtimer-pierce build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

GDS := build/gds/pierce_core.gds
VIEWS := build/views
NETLIST := design/pierce_core.spice
TABLE := data/resonators.csv
# ngspice runs and test processes at a time, the cores that make may use
WORKERS ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
# resonators of the prediction check, as f_s in GHz separated by commas, all when empty
RESONATORS ?=

.PHONY: all venv tables bench-tables models views schematic layout analyse size check-prediction cascode amplitude-mismatch test unit signoff clean

all: venv tables models views layout

# Python package and test tools
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# MOS and MIM tables of every locked corner, from the cache when the kit and grid are unchanged
tables: venv
	$(PY) -m eggtimer tables --workers $(WORKERS)

# all corners swept from scratch, to time the sweep
bench-tables: venv
	rm -rf build/gmid-bench
	$(PY) -m eggtimer tables --workers $(WORKERS) --folder build/gmid-bench
	@echo "bench-tables: $$(find build/gmid-bench -name run.out | wc -l) ngspice run folders, $(WORKERS) workers"

# resonator includes and their AC check, rerun every time because they take a second
models: venv
	$(PY) -m eggtimer models --table $(TABLE) --out build/resonators

# schematic, symbol, xschem netlist and drawing of the plain and cascoded cores, for signoff's rebuilt check
views: venv
	$(PY) -m eggtimer schematic --design design/pierce_core.toml --out $(VIEWS)
	$(PY) -m eggtimer schematic --design design/pierce_cascode.toml --out $(VIEWS)

# the committed views in design/, after a change of either design file
schematic: venv
	$(PY) -m eggtimer schematic --design design/pierce_core.toml --out design
	$(PY) -m eggtimer schematic --design design/pierce_cascode.toml --out design

# layout from the netlist
layout: $(GDS)
$(GDS): $(NETLIST) $(wildcard layout/*.py) | venv
	$(PY) -m layout.pierce_core $(NETLIST) $@

unit: all
	$(PY) -m pytest -n $(WORKERS) tests

# plain and cascoded cores at every locked corner, from the tables
analyse: tables models
	$(PY) -m eggtimer analyse --workers $(WORKERS)

# both cores of every resonator sized, netlists in build/cores
size: tables models
	$(PY) -m eggtimer size --workers $(WORKERS)

# critical current, tau and Re(Z_in) of the sized cores against ngspice at typical
check-prediction: tables models
	$(PY) -m eggtimer check-prediction --workers $(WORKERS) $(if $(RESONATORS),--resonator $(RESONATORS))

# schematic benches of the cascoded core, its bias cell and its amplitude loop, one thread a run
cascode: venv models
	$(PY) -m eggtimer bench zin --samples 40 --workers $(WORKERS)
	$(PY) -m eggtimer bench leakage --temps 27,125 --workers $(WORKERS)
	$(PY) -m eggtimer bench headroom --samples 40 --workers $(WORKERS)
	$(PY) -m eggtimer bench buffer --workers $(WORKERS)
	$(PY) -m eggtimer enable --workers $(WORKERS)
	$(PY) -m eggtimer amplitude --workers $(WORKERS)

# the amplitude loop over 40 mismatch samples at five corners, outside CI (about 200 runs of 150 s with the output buffer)
amplitude-mismatch: venv models
	$(PY) -m eggtimer amplitude --corners ff_bcs_hot --samples 40 --no-detector \
		--sample-corners typical,ff_wcs_hot,ff_wcs_cold,ss_wcs_cold,ff_bcs_hot --workers $(WORKERS) --folder build/benches/amplitude-mismatch

signoff: all
	signoff run signoff/pierce.toml
	$(PY) -m eggtimer coupling build/signoff/pierce/netlists/pierce_core.spice XI XO

test: unit analyse cascode check-prediction signoff

clean:
	rm -rf build
