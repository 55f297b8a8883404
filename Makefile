# Edesense build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BENCH ?= read
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/edesense_logic.spice
LAYOUT := build/layout/sense_core.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all logic layout rules read sim test pending clean

all: logic layout

# LOGIC
logic: $(LOGIC)

$(LOGIC): rtl/edesense_seq.sv $(wildcard logic/*)
	bash logic/build.sh

# LAYOUT
layout: $(LAYOUT)

$(LAYOUT): layout/sense_core.py
	@mkdir -p $(dir $@)
	klayout -zz -r layout/sense_core.py -rd out=$@

# RULES
# LU.b and the wide-metal space, measured on the drawn core by our own script
rules: $(LAYOUT)
	python3 -m unittest layout/test_rules.py
	python3 layout/rules.py $(LAYOUT)

# MAIN JOB
read: logic
	signoff sim signoff/edesense.toml read --corner tt
	@python3 benches/show_word.py build/signoff/edesense.sim.read/spec/read/tt/run.log

sim: logic
	signoff sim signoff/edesense.toml $(BENCH) --corner $(CORNER)

# TESTS
test: logic
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
