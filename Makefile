# eggtimer-pierce build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

GDS := build/gds/pierce_core.gds
NETLIST := design/pierce_core.spice
TABLE := data/resonators.csv

.PHONY: all venv models layout test unit signoff clean

all: venv models layout

# Python package and test tools
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# resonator includes and their AC check, rerun every time because they take a second
models: venv
	$(PY) -m eggtimer models --table $(TABLE) --out build/resonators

# layout from the netlist
layout: $(GDS)
$(GDS): $(NETLIST) $(wildcard layout/*.py) | venv
	$(PY) -m layout.pierce_core $(NETLIST) $@

unit: all
	$(PY) -m pytest tests

signoff: all
	signoff run signoff/pierce.toml
	$(PY) -m eggtimer coupling build/signoff/pierce/netlists/pierce_core.spice XI XO

test: unit signoff

clean:
	rm -rf build
