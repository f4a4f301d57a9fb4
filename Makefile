DESIGN := xo39m25
SIZES := designs/$(DESIGN)/sizes.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

export PDK_ROOT ?= /opt/pdk

DESIGNS := xo39m25 xo24m
EDGES := 39m25_rm30 24m_rm50
SIZER := begora/sizer.py begora/stack.py begora/source.py begora/predict.py begora/gmid.py begora/pierce.py \
	begora/spice.py begora/limits.py begora/case.py begora/crystal.py begora/sizes.py begora/files.py begora/bias.py \
	begora/buffer.py

.PHONY: all tables sizes views layout edges signoff test update-sizes update-views doc-figures core-doc block-doc stack-bench cycle-cost floorplan \
	gmid-accuracy resolution swing-study monitor-ramp-study clean

all: tables sizes signoff

# every package, the build backend's too, at the version of constraints.txt
$(VENV)/installed: pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt $(VENV)/bin/pip install --quiet pip
	PIP_CONSTRAINT=$(CURDIR)/constraints.txt $(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# The generators run with numpy's CPU dispatch held to its baseline and OpenBLAS held to one kernel set, so
# that their floating-point paths are those of every x86-64 machine. The tests run without, so that a
# rerun of the sizer there stands in for a machine of another kind.
HELD := NPY_DISABLE_CPU_FEATURES="X86_V3 X86_V4 AVX512_ICL AVX512_SPR" OPENBLAS_CORETYPE=Nehalem OPENBLAS_NUM_THREADS=1

CELLS := xo_amp xo_core xo_bias xo_buf $(DESIGN)
VIEWS := $(CELLS:%=build/views/%.sch) $(patsubst %,build/views/%.sym,xo_amp xo_core xo_bias xo_buf)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := $(patsubst %,build/benches/$(DESIGN)/%.sp,core_margin margin current enable lowpass pushing swing)

$(VIEWS) $(NETLISTS) &: $(SIZES) begora/xschem.py begora/sizes.py begora/files.py begora/bias.py begora/buffer.py \
		$(VENV)/installed
	$(HELD) $(PYTHON) -m begora views $(SIZES)

CASE := tests/cases/xtal_$(patsubst xo%,%,$(DESIGN)).toml

# the brown-out monitor, sized from its limits alone
MONITOR_SIZES := designs/bor/sizes.toml
MONITOR_VIEWS := build/views/bor.sch build/views/bor.sym build/netlist/bor.spice
MONITOR_BENCHES := $(patsubst %,build/benches/bor/%.sp,trip monitor ramp dip)

build/sizes/bor.toml: signoff/bor.limits.toml begora/brownout.py begora/matching.py begora/spice.py begora/limits.py \
		begora/sizes.py begora/files.py begora/bias.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora size-monitor $< --out $@ --runs build/sizer/bor

$(MONITOR_VIEWS) &: $(MONITOR_SIZES) begora/xschem.py begora/brownout.py begora/bias.py begora/sizes.py \
		begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora views $(MONITOR_SIZES) --monitor

$(MONITOR_BENCHES) &: $(MONITOR_SIZES) begora/monitor_benches.py begora/brownout.py begora/sizes.py begora/files.py \
		$(VENV)/installed
	$(HELD) $(PYTHON) -m begora benches $(MONITOR_SIZES) build/benches/bor --monitor

$(BENCHES) &: $(SIZES) $(CASE) begora/benches.py begora/pierce.py begora/sizes.py begora/case.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora benches $(SIZES) $(CASE) build/benches/$(DESIGN)

build/gds/xo_amp.gds: $(SIZES) begora/layout/__init__.py begora/layout/xo_amp.py begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $(SIZES) $@

build/gds/xo_core.gds: $(SIZES) begora/layout/__init__.py begora/layout/xo_core.py begora/layout/xo_amp.py \
		begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $(SIZES) $@ --cell xo_core

build/gds/xo_bias.gds: $(SIZES) begora/layout/__init__.py begora/layout/rows.py begora/layout/xo_bias.py \
		begora/bias.py begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $(SIZES) $@ --cell xo_bias

# the buffer's sizes are fixed in begora/buffer.py, so the sizes file is no prerequisite
build/gds/xo_buf.gds: begora/layout/__init__.py begora/layout/rows.py begora/layout/xo_buf.py begora/buffer.py \
		begora/bias.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $(SIZES) $@ --cell xo_buf

build/gds/xo39m25.gds: $(SIZES) begora/layout/__init__.py begora/layout/xo39m25.py begora/layout/xo_core.py \
		begora/layout/xo_amp.py begora/layout/xo_bias.py begora/layout/xo_buf.py begora/layout/rows.py begora/bias.py \
		begora/buffer.py begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $(SIZES) $@ --cell xo39m25

# begora tables sweeps again only the tables whose models or sweep have changed
tables: $(VENV)/installed
	$(HELD) $(PYTHON) -m begora tables signoff/$(DESIGN).limits.toml

# each design's sizes from its locked case and limits; the committed copy is the one that the views read
build/sizes/%.toml: $(SIZER) signoff/%.limits.toml $(VENV)/installed | tables
	$(HELD) $(PYTHON) -m begora size tests/cases/xtal_$(patsubst xo%,%,$*).toml signoff/$*.limits.toml --out $@ --runs build/sizer/$*

sizes: $(DESIGNS:%=build/sizes/%.toml) build/sizes/bor.toml

update-sizes: sizes
	for design in $(DESIGNS) bor; do mkdir -p designs/$$design && cp build/sizes/$$design.toml designs/$$design/sizes.toml; done

views: $(VIEWS) $(NETLISTS) $(BENCHES) $(MONITOR_VIEWS) $(MONITOR_BENCHES)

layout: build/gds/xo_amp.gds build/gds/xo_core.gds build/gds/xo_bias.gds build/gds/xo_buf.gds build/gds/xo39m25.gds

# the sizer's cases at the layout's edges, for signoff/edge.toml
EDGE_CELLS := xo_amp xo_core xo_bias
EDGE_FILES := $(foreach name,$(EDGES),build/edges/$(name)/sizes.toml \
	$(EDGE_CELLS:%=build/edges/$(name)/netlist/%.spice) $(EDGE_CELLS:%=build/edges/$(name)/gds/%.gds))

edges: $(EDGE_FILES)

.SECONDEXPANSION:

# each copy of a crystal is sized against the limits of the design that it copies, xo39m25 for 39m25_rm30
build/edges/%/sizes.toml: tests/cases/sizer/xtal_%.toml signoff/xo$$(firstword $$(subst _, ,$$*)).limits.toml $(SIZER) \
		$(VENV)/installed | tables
	$(HELD) $(PYTHON) -m begora size $< $(word 2,$^) --out $@ --runs build/edges/$*/sizer

build/edges/%/netlist/xo_amp.spice build/edges/%/netlist/xo_core.spice build/edges/%/netlist/xo_bias.spice &: \
		build/edges/%/sizes.toml begora/xschem.py begora/sizes.py begora/files.py \
		begora/bias.py begora/buffer.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora views $< --views build/edges/$*/views --netlist build/edges/$*/netlist --top xo$*

build/edges/%/gds/xo_amp.gds: build/edges/%/sizes.toml begora/layout/__init__.py begora/layout/xo_amp.py begora/sizes.py \
		begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $< $@

build/edges/%/gds/xo_core.gds: build/edges/%/sizes.toml begora/layout/__init__.py begora/layout/xo_core.py \
		begora/layout/xo_amp.py begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $< $@ --cell xo_core

build/edges/%/gds/xo_bias.gds: build/edges/%/sizes.toml begora/layout/__init__.py begora/layout/xo_bias.py begora/bias.py \
		begora/sizes.py begora/files.py $(VENV)/installed
	$(HELD) $(PYTHON) -m begora layout $< $@ --cell xo_bias

# the committed views and benches are the ones that signoff's rebuilt check compares
update-views: views
	cp $(VIEWS) designs/$(DESIGN)/
	mkdir -p designs/$(DESIGN)/benches && cp $(BENCHES) designs/$(DESIGN)/benches/
	cp build/views/bor.sch build/views/bor.sym designs/bor/
	mkdir -p designs/bor/benches && cp $(MONITOR_BENCHES) designs/bor/benches/

signoff: sizes views layout
	$(SIGNOFF) run signoff/$(DESIGN).toml
	$(SIGNOFF) run signoff/bor.toml

# Signoff's analog kind counts a configuration without a bench as a failed spec check, so the edge
# configuration runs its drawn group alone. Every edge case runs even when one before it fails.
test: tables sizes views layout edges
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/$(DESIGN).toml
	$(SIGNOFF) run signoff/bor.toml
	$(PYTHON) -m begora check prediction signoff/$(DESIGN).toml
	$(PYTHON) -m begora check prediction signoff/$(DESIGN).toml --row core_margin
	$(PYTHON) -m begora check guard_ring build/gds/xo_amp.gds build/gds/xo_core.gds build/gds/xo_buf.gds \
		build/gds/xo39m25.gds
	status=0; for design in $(EDGES); do $(SIGNOFF) run signoff/edge.toml -D design=$$design --only drawn || status=1; done; \
		exit $$status

# the generated tables and plot of the reference manual
doc-figures: tables
	for design in $(DESIGNS); do $(HELD) $(PYTHON) -m begora document designs/$$design/sizes.toml doc/generated/$$design; done
	$(HELD) $(PYTHON) studies/stack_model/compare.py

# the core margin bench's tables of the last signoff run, with the hand comparison at tt
core-doc: views
	$(HELD) $(PYTHON) studies/core_margin/tabulate.py

# the block's rows of the last signoff run beside the sizer's figures
block-doc:
	$(PYTHON) studies/block/tabulate.py

# the extracted stack bench's figures of the last signoff run, for the model's test
stack-bench:
	$(PYTHON) studies/stack_model/collect.py

# the core's floorplan picture of the manual, drawn by KLayout from the GDS
floorplan: build/gds/xo_core.gds
	$(PYTHON) studies/floorplan/render.py build/gds/xo_core.gds doc/generated/xo_core_floorplan.png

# the drawn core beside its schematic; the stand-in of two stages runs with --deck standin
cycle-cost: views layout
	$(SIGNOFF) run signoff/$(DESIGN).toml --only pex
	mkdir -p build/cycle_cost
	cp build/signoff/$(DESIGN)/netlists/xo_core.spice build/cycle_cost/xo_core.extracted.spice
	python3 studies/cycle_cost/run.py --deck core --schematic build/netlist/xo_amp.spice build/netlist/xo_core.spice \
		--extracted build/cycle_cost/xo_core.extracted.spice

# the swing bench at tt against the closed loop of the whole crystal model and against a finer step, and its
# cost on the extracted cells of the block
swing-study: views layout
	$(SIGNOFF) run signoff/$(DESIGN).toml --only pex
	mkdir -p build/swing_study
	cp build/signoff/$(DESIGN)/netlists/xo_core.spice build/signoff/$(DESIGN)/netlists/xo_bias.spice \
		build/signoff/$(DESIGN)/netlists/xo_buf.spice build/swing_study/
	$(PYTHON) studies/swing/run.py --extracted build/swing_study/xo_core.spice build/swing_study/xo_bias.spice \
		build/swing_study/xo_buf.spice

# the swept falling trip of the monitor at tt against a transient ramp of 10 mV per ms
monitor-ramp-study: views
	$(PYTHON) studies/monitor_ramp/run.py

gmid-accuracy: tables
	$(PYTHON) studies/gmid_accuracy/run.py

# how far each figure of the sizer moves when every table value moves by one unit in its last place
resolution: tables
	$(HELD) $(PYTHON) studies/resolution/run.py

clean:
	rm -rf build
