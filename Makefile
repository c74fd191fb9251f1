# Cravet: primitives built from source, then signed off

BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTANCES := signoff/primitives.instances
CELLS := $(shell awk '!/^\#/ && NF {print $$2}' $(INSTANCES))
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES := $(wildcard lib/*.tcl)
CONFIGS := primitives

.PHONY: all layouts signoff test venv grid bench-primitives clean
.DELETE_ON_ERROR:

all: layouts signoff

# one instance per line of the list: generator cell key=value ...
layouts: $(GDS)

$(BUILD)/gds/%.gds: $(INSTANCES) $(SOURCES)
	@set -- $$(awk -v cell=$* '$$2 == cell' $(INSTANCES)); \
	test $$# -ge 2 || { echo "no instance $* in $(INSTANCES)" >&2; exit 1; }; \
	generator=$$1; shift 2; mkdir -p $(BUILD); \
	tclsh lib/generate.tcl $$generator $* $(BUILD) "$$@" > $(BUILD)/$*.generate.log 2>&1 || \
	{ cat $(BUILD)/$*.generate.log >&2; exit 1; }

# every configuration, whole; SIGNOFF OPEN exits 0 and leaves its rows in signoff/pending
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

grid:
	python3 lib/grid.py subset

bench-primitives: $(VENV)/.done
	$(PYTHON) checks/bench.py $(INSTANCES)

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf $(BUILD)
