# Cravet: primitives built from source, then signed off

BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTANCES := signoff/primitives.instances
CELLS := $(shell awk '!/^\#/ && NF {print $$2}' $(INSTANCES))
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES := $(wildcard lib/*.tcl)
CONFIGS := primitives

RINGS := $(CELLS:%=$(BUILD)/rings/%.out)

.PHONY: all layouts rings signoff test venv grid pictures bench-primitives clean
.DELETE_ON_ERROR:

all: layouts rings signoff

# one instance per line of the list: generator cell key=value ...
layouts: $(GDS)

$(BUILD)/gds/%.gds: $(INSTANCES) $(SOURCES)
	@set -- $$(awk -v cell=$* '$$2 == cell' $(INSTANCES)); \
	test $$# -ge 2 || { echo "no instance $* in $(INSTANCES)" >&2; exit 1; }; \
	generator=$$1; shift 2; mkdir -p $(BUILD); \
	tclsh lib/generate.tcl $$generator $* $(BUILD) "$$@" > $(BUILD)/$*.generate.log 2>&1 || \
	{ cat $(BUILD)/$*.generate.log >&2; exit 1; }

# own guard-ring check of every built layout, in KLayout's Python
rings: $(RINGS)

$(BUILD)/rings/%.out: $(BUILD)/gds/%.gds checks/ring_check.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with klayout.db)" >&2; exit 1; }
	@mkdir -p $(@D)
	@$(PYTHON_EXE) checks/ring_check.py $< $(BUILD)/netlist/$*.rings $(BUILD)/netlist/$*.spice > $@.part 2>&1 || \
	{ echo "ring check of $*:" >&2; cat $@.part >&2; rm -f $@.part; exit 1; }
	@mv $@.part $@

# every configuration, whole; SIGNOFF OPEN exits 0 and leaves its rows in signoff/pending
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

grid:
	python3 lib/grid.py subset

# doc/pictures/*.png, one instance of each generator drawn by KLayout
pictures:
	klayout -zz -r doc/pictures.py

bench-primitives: $(VENV)/.done
	$(PYTHON) checks/bench.py $(INSTANCES)

# DRC and LVS of the full grids, outside all and CI; an empty list sweeps every generator
SWEEP_JOBS ?= $(shell nproc)
SWEEP_GENERATORS ?=

.PHONY: sweep
sweep:
	@status=0; python3 checks/sweep.py run --jobs $(SWEEP_JOBS) $(SWEEP_GENERATORS) || status=1; \
	python3 checks/sweep.py summary $(SWEEP_GENERATORS) || status=1; exit $$status

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf $(BUILD)
