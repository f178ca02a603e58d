# cirfloat: netlists, layouts and sign-off of the FIA blocks

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CIRFLOAT := $(PYTHON) -m cirfloat
SIGNOFF ?= signoff

IHP_CELLS := fia_core
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(IHP_CELLS:%=build/cells/ihp/%.spice)
LAYOUTS := $(IHP_CELLS:%=build/gds/ihp/%.gds)
SOURCES := $(wildcard cirfloat/*.py cirfloat/layout/*.py)

# Prints the wall time of a stage after running it: $(call stage,NAME,COMMAND)
stage = @start=$$(date +%s); echo "== stage $(1)"; ( $(2) ); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all setup netlists layouts views commit-netlists unit signoff pending test clean

all: setup netlists layouts

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
views: $(IHP_CELLS:%=build/views/ihp/%.png)

build/views/ihp/%.png: build/gds/ihp/%.gds
	$(CIRFLOAT) picture $< $@

build/cells/ihp/%.spice: $(SOURCES) $(VENV)/.installed
	$(CIRFLOAT) netlist $* $@ --kit ihp-sg13g2

build/gds/ihp/%.gds: $(SOURCES) $(VENV)/.installed
	$(CIRFLOAT) layout $* $@ --kit ihp-sg13g2

# The committed schematics are the built ones; signoff's [[rebuilt]] check holds them equal.
commit-netlists: netlists
	cp $(NETLISTS) cells/ihp/

unit: setup
	$(call stage,unit tests,$(PYTHON) -m pytest -q)

signoff: all
	$(call stage,signoff,for config in $(CONFIGS); do \
		echo "-- $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done)

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || echo "(none)"

test:
	$(call stage,build,$(MAKE) --no-print-directory all)
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
