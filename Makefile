DESIGN := xo39m25
SIZES := designs/$(DESIGN)/sizes.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

export PDK_ROOT ?= /opt/pdk

.PHONY: all tables views layout signoff test update-views cycle-cost gmid-accuracy clean

all: tables signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/views/xo_amp.sch build/netlist/xo_amp.spice &: $(SIZES) begora/xschem.py begora/sizes.py begora/files.py $(VENV)/installed
	$(PYTHON) -m begora views $(SIZES)

build/gds/xo_amp.gds: $(SIZES) begora/layout/__init__.py begora/layout/xo_amp.py begora/sizes.py begora/files.py $(VENV)/installed
	$(PYTHON) -m begora layout $(SIZES) $@

# begora tables sweeps again only the tables whose models or sweep have changed
tables: $(VENV)/installed
	$(PYTHON) -m begora tables signoff/$(DESIGN).limits.toml

views: build/views/xo_amp.sch build/netlist/xo_amp.spice

layout: build/gds/xo_amp.gds

# the committed schematic is the one signoff's rebuilt check compares
update-views: views
	cp build/views/xo_amp.sch designs/$(DESIGN)/xo_amp.sch

signoff: views layout
	$(SIGNOFF) run signoff/$(DESIGN).toml

test: tables views layout
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/$(DESIGN).toml

cycle-cost: views layout
	$(SIGNOFF) run signoff/$(DESIGN).toml --only pex
	mkdir -p build/cycle_cost
	cp build/signoff/$(DESIGN)/netlists/xo_amp.spice build/cycle_cost/xo_amp.extracted.spice
	python3 studies/cycle_cost/run.py --schematic build/netlist/xo_amp.spice --extracted build/cycle_cost/xo_amp.extracted.spice

gmid-accuracy: tables
	$(PYTHON) studies/gmid_accuracy/run.py

clean:
	rm -rf build
