# cuyrail

SHELL := /bin/bash
PYTHON ?= python3
CUYRAIL = $(PYTHON) -m cuyrail
DESIGN ?= design/hldo.toml

.PHONY: all tables model size fastpath netlist layout guard signoff signoff-hldo signoff-hldo_ctrl signoff-bod test check clean

all: signoff

# Sweep the device tables by hand when the kit or the grid changes
tables:
	$(CUYRAIL) tables --plots doc/tables

model:
	$(CUYRAIL) model $(DESIGN) --corner tt ss_hot ff_cold --iload 0 0.1m 10m 50m

# Search a sizing and re-simulate it; this rewrites design/hldo.toml
size:
	$(CUYRAIL) size specs/hldo.toml --jobs 3

# Size the fast path on the model; this rewrites the [fastpath] tables of design/hldo.toml
fastpath:
	$(CUYRAIL) fastpath $(DESIGN) --sweep --jobs 3

netlist:
	$(CUYRAIL) netlist hldo hldo_open hldo_pass hldo_ea hldo_fb hldo_cout hldo_stc --design $(DESIGN)

layout:
	$(CUYRAIL) layout --design $(DESIGN)

guard:
	$(CUYRAIL) guard build/gds/hldo_pass.gds

# Run one configuration; only PASS or OPEN on its last line lets make go on
define run_signoff
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run signoff/$(1).toml | tee build/signoff-$(1).txt; \
	status=$${PIPESTATUS[0]}; \
	echo "time: signoff $(1) $$(( $$(date +%s) - start )) s"; \
	tail -n 1 build/signoff-$(1).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	exit $$status
endef

signoff: signoff-hldo signoff-hldo_ctrl signoff-bod

signoff-hldo: netlist layout guard
	$(call run_signoff,hldo)

signoff-hldo_ctrl:
	$(call run_signoff,hldo_ctrl)

signoff-bod:
	$(call run_signoff,bod)

test:
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests; status=$$?; \
	echo "time: tests $$(( $$(date +%s) - start )) s"; exit $$status

check: test signoff

clean:
	rm -rf build
