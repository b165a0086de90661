# havenref: power-gated voltage and current reference, IHP SG13G2.
#   make        typical-corner characterisation: VREF, IREF, best trim code and its TC
#   make test   the project's tests, signoff run on every configuration, then the pending list
#   make netlist  retype the generated resistor bank
#   make gds    draw the SCCT core into build/gds/scct_core.gds
#   make layout_rules  latch-up reach and wide-metal spacing on the drawn core

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/havenref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUT := build/characterise

.PHONY: all characterise test pytest signoff pending netlist gds layout_png layout_rules

all: characterise

characterise:
	mkdir -p $(OUT)
	$(SIGNOFF) sim $(CONFIG) power_up --corner tt > $(OUT)/power_up.txt 2>&1 || { cat $(OUT)/power_up.txt; exit 1; }
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt > $(OUT)/tempco.txt 2>&1 || { cat $(OUT)/tempco.txt; exit 1; }
	$(PYTHON) meas/summary.py $(OUT)/power_up.txt $(OUT)/tempco.txt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration runs in turn; a FAIL or ERROR verdict stops make.
signoff:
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

layout_rules: gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/own_rules.py -rd gds=build/gds/scct_core.gds
