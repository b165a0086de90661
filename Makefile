# havenref: power-gated voltage and current reference, IHP SG13G2.
#   make        typical-corner characterisation: VREF, IREF, best trim code and its TC
#   make test   the project's tests, the core's own rule checks, signoff run on every configuration, then the pending list
#   make gds    draw the SCCT core into build/gds/scct_core.gds
#   make layout_png  retake the committed picture of the drawn core
#   make netlist  retype the generated resistor bank
#   make crossings  each block's benches at the device, supply and passive crossings, outside CI
#   make datasheet_plots  the datasheet's curves and run record, outside CI

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/havenref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUT := build/characterise
DATASHEET_OUT ?= build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_FLAGS ?=

.PHONY: all characterise test pytest own_rules signoff pending netlist gds layout_png crossings datasheet_plots

all: characterise

# The nominal circuit only, with the eight codes of tempco side by side beside power_up at 27 C.
# The mismatch samples of the trimmed-TC rows belong to make test. Each one-code run reads as a
# miss of the best-code rows, so tempco may exit 1, and the summary checks every code's line.
characterise: gds
	mkdir -p $(OUT)
	$(SIGNOFF) sim $(CONFIG) power_up --corner tt --samples 0 --at temp=27 > $(OUT)/power_up.txt 2>&1 & power_up=$$!; \
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 0 --at only_code=0,1,2,3,4,5,6,7 > $(OUT)/tempco.txt 2>&1; tempco=$$?; \
	wait $$power_up || { cat $(OUT)/power_up.txt; exit 1; }; \
	test $$tempco -le 1 || { cat $(OUT)/tempco.txt; exit 1; }
	$(PYTHON) meas/summary.py $(CONFIG) $(OUT)/power_up.txt $(OUT)/tempco.txt

test: pytest own_rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

own_rules: gds
	$(PYTHON) layout/own_rules.py build/gds/scct_core.gds --cell scct_core

# Each configuration runs in turn; a FAIL or ERROR verdict stops make.
signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

netlist:
	$(PYTHON) circuit/res_bank.py > circuit/res_bank.sp

gds:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/scct_core.py

layout_png: gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/scct_core_png.py

crossings: gds
	$(PYTHON) benches/crossings.py

# Outside CI: the datasheet benches at the three corners, then the curves in doc/curves/ and doc/datasheet_runs.md.
# DATASHEET_FLAGS=--model also runs the model bench at 1.0 V and draws the histogram of its samples.
datasheet_plots: gds
	$(PYTHON) doc/datasheet_plots.py --out $(DATASHEET_OUT) -j $(DATASHEET_JOBS) $(DATASHEET_FLAGS)
