# cirfloat: netlists, layouts and sign-off of the FIA blocks

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CIRFLOAT := $(PYTHON) -m cirfloat
SIGNOFF ?= signoff

IHP_CELLS := fia_core fia_caps fia_integrator
IHP_LAYOUTS := fia_core fia_caps
SKY130_CELLS := prim_nfet prim_pfet prim_mim fia_core
SKY130_LAYOUTS := $(SKY130_CELLS)
KITS := ihp-sg13g2 sky130A
IHP_SHEET := build/integrator_ihp/predicted.yaml
SKY130_SHEET := build/integrator_sky130/predicted.yaml
SHEETS := $(IHP_SHEET) $(SKY130_SHEET)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(IHP_CELLS:%=build/cells/ihp/%.spice) $(SKY130_CELLS:%=build/cells/sky130/%.spice)
LAYOUTS := $(IHP_LAYOUTS:%=build/gds/ihp/%.gds) $(SKY130_LAYOUTS:%=build/gds/sky130/%.gds)
SOURCES := $(wildcard cirfloat/*.py cirfloat/layout/*.py)
TEMPLATES := $(wildcard cirfloat/templates/*.sp)
BENCH_STAMPS := build/integrator_ihp/benches/.written build/integrator_sky130/benches/.written
SWEEP_SPECS := $(wildcard tests/cases/specs/*.yaml)
# One spec of each kit that sizes; CI runs these through size, netlist, decks, core_gain and transfer
CI_SWEEP_SPECS := tests/cases/specs/ihp_small_slow.yaml tests/cases/specs/sky130_mid.yaml
ENGINE := $(wildcard cirfloat/*.py cirfloat/sizing/*.py)
TABLES := $(KITS:%=build/tables/%/mismatch.yaml)
AGREEMENT_FIGURES := core_gain.a_op core_gain.a_op_db core_gain_light.a_op core_gain_light.a_op_db \
	core_gain_heavy.a_op core_gain_heavy.a_op_db fia_gain.a_op fia_gain.a_op_db cls_gain_low.a_eff \
	cls_gain_low.a_eff_db cls_gain_mid.a_eff cls_gain_mid.a_eff_db cls_gain_high.a_eff cls_gain_high.a_eff_db \
	snc.product offset.vos_mv offset.vos_snc_mv ratio.snc_error_pct ratio.gain_error_pct \
	cm_drift.dvcm_mv supply.idd_ua transfer.dc_gain_db transfer.leak_pct transfer.gain_error_pct
# Figures whose misses are known; doc/engine.md gives the reasons
AGREEMENT_LISTED := cls_gain_mid.a_eff cls_gain_mid.a_eff_db cls_gain_high.a_eff cls_gain_high.a_eff_db \
	cm_drift.dvcm_mv ratio.snc_error_pct offset.vos_snc_mv
AGREEMENT := $(AGREEMENT_FIGURES:%=--figure %) $(AGREEMENT_LISTED:%=--listed %)
SKY130_AGREEMENT := --figure core_gain.a_op --figure core_gain.a_op_db

# Prints the wall time of a stage after running it: $(call stage,NAME,COMMAND)
stage = @start=$$(date +%s); echo "== stage $(1)"; ( $(2) ); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all setup tables size benches netlists layouts views commit-netlists commit-benches check-layouts unit \
	sweep sweep-ci signoff agreement long pending test clean

all: setup size benches netlists layouts

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# DEVICE TABLES AND SIZING
tables: $(TABLES)
size: $(SHEETS)

build/tables/%/mismatch.yaml: cirfloat/devices.py cirfloat/kits.py $(wildcard signoff/*.limits.toml) $(VENV)/.installed
	$(CIRFLOAT) tables --kit $*

# Each spec is sized into build/NAME/, named after its file
$(IHP_SHEET): specs/integrator_ihp.yaml build/tables/ihp-sg13g2/mismatch.yaml \
		signoff/fia_ihp.toml signoff/fia_ihp.limits.toml $(ENGINE)
	$(CIRFLOAT) size $<

$(SKY130_SHEET): specs/integrator_sky130.yaml build/tables/sky130A/mismatch.yaml \
		signoff/fia_sky130.toml signoff/fia_sky130.limits.toml $(ENGINE)
	$(CIRFLOAT) size $<

# TESTBENCHES
# Written from each default sheet into build/NAME/benches/; signoff's [[rebuilt]] holds the
# committed decks equal to them.
benches: $(BENCH_STAMPS)

build/%/benches/.written: build/%/predicted.yaml $(TEMPLATES) cirfloat/testbenches.py $(VENV)/.installed
	$(CIRFLOAT) benches specs/$*.yaml
	touch $@

commit-benches: benches
	cp build/integrator_ihp/benches/*.sp benches/ihp/
	cp build/integrator_sky130/benches/*.sp benches/sky130/

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
views: $(IHP_LAYOUTS:%=build/views/ihp/%.png) $(SKY130_LAYOUTS:%=build/views/sky130/%.png)

build/views/ihp/%.png: build/gds/ihp/%.gds
	$(CIRFLOAT) picture $< $@ --kit ihp-sg13g2

build/views/sky130/%.png: build/gds/sky130/%.gds
	$(CIRFLOAT) picture $< $@ --kit sky130A

build/cells/ihp/%.spice: $(SOURCES) $(IHP_SHEET) $(VENV)/.installed
	$(CIRFLOAT) netlist $* $@ --kit ihp-sg13g2 --sizes $(IHP_SHEET)

build/gds/ihp/%.gds: $(SOURCES) $(IHP_SHEET) $(VENV)/.installed
	$(CIRFLOAT) layout $* $@ --kit ihp-sg13g2 --sizes $(IHP_SHEET)

build/cells/sky130/%.spice: $(SOURCES) $(SKY130_SHEET) $(VENV)/.installed
	$(CIRFLOAT) netlist $* $@ --kit sky130A --sizes $(SKY130_SHEET)

build/gds/sky130/%.gds: $(SOURCES) $(SKY130_SHEET) $(VENV)/.installed
	$(CIRFLOAT) layout $* $@ --kit sky130A --sizes $(SKY130_SHEET)

# The committed schematics are the built ones; signoff's [[rebuilt]] check holds them equal.
commit-netlists: netlists
	cp $(IHP_CELLS:%=build/cells/ihp/%.spice) cells/ihp/
	cp $(SKY130_CELLS:%=build/cells/sky130/%.spice) cells/sky130/

# Guard rings and centroids of every layout, which extraction can't see. prim_mim holds bare
# MIM units with no ring, so it is left out.
check-layouts: layouts
	$(call stage,layout check,for cell in $(IHP_LAYOUTS); do \
		$(CIRFLOAT) check-layout $$cell --kit ihp-sg13g2 --sizes $(IHP_SHEET) || exit 1; \
	done; for cell in $(filter-out prim_mim,$(SKY130_LAYOUTS)); do \
		$(CIRFLOAT) check-layout $$cell --kit sky130A --sizes $(SKY130_SHEET) || exit 1; \
	done; cat build/gds/ihp/fia_caps.coupling.md build/gds/ihp/fia_core.coupling.md)

unit: setup
	$(call stage,unit tests,$(PYTHON) -m pytest -q)

# Every spec of tests/cases/specs sized with --strict, its decks written and core_gain, snc, cls_gain
# and transfer run at tt on the schematic; the report goes to build/sweep/report.md
sweep: setup tables
	$(call stage,sweep,$(PYTHON) -m cirfloat.sweep $(SWEEP_SPECS) --jobs 2 --out build/sweep)

# A comma inside $(call ...) would split its argument, so the bench list is a variable
CI_SWEEP_BENCHES := core_gain,transfer

sweep-ci: setup tables
	$(call stage,sweep of two specs,$(PYTHON) -m cirfloat.sweep $(CI_SWEEP_SPECS) --benches $(CI_SWEEP_BENCHES) \
		--check core_gain --jobs 2 --out build/sweep_ci)

# The configurations run side by side. The first prints as it goes, and the log of each other
# one is printed once it has ended.
signoff: all
	$(call stage,signoff,mkdir -p build/logs; pids=""; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
		log=build/logs/$$(basename $$config .toml).log; \
		( start=$$(date +%s); $(SIGNOFF) run $$config > $$log 2>&1; status=$$?; \
		  echo "-- $$config: $$(( $$(date +%s) - start )) s, exit $$status" >> $$log; exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	failed=0; echo "-- $(SIGNOFF) run $(firstword $(CONFIGS))"; \
	$(SIGNOFF) run $(firstword $(CONFIGS)) || failed=1; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
		echo "-- $(SIGNOFF) run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$failed)

# Predicted figures against the latest signoff run of each configuration
agreement: setup
	$(call stage,agreement,$(CIRFLOAT) agreement $(IHP_SHEET) build/signoff/fia_ihp $(AGREEMENT) && \
		$(CIRFLOAT) agreement $(SKY130_SHEET) build/signoff/fia_sky130 $(SKY130_AGREEMENT))

# Long-form benches of fia_integrator against the predicted sheet, into build/long; not part of test
long: setup
	$(call stage,long benches,$(PYTHON) -m cirfloat.longform)

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || echo "(none)"

test:
	$(call stage,build,$(MAKE) --no-print-directory -j2 all)
	@$(MAKE) --no-print-directory check-layouts
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory sweep-ci
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory agreement
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
