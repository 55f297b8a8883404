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

.PHONY: all logic layout rules read sim modes test pending clean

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
read: logic layout
	signoff sim signoff/edesense.toml read --corner tt
	@python3 benches/show_word.py build/signoff/edesense.sim.read/spec/read/tt/run.log

sim: logic layout
	signoff sim signoff/edesense.toml $(BENCH) --corner $(CORNER)

# MODE CHANGES
# PD pulses, aborts and the shadow register's hold need on transistors, outside CI: three runs at a
# time, each minutes to an hour of one thread
modes: logic layout
	sh benches/run_modes.sh

# TESTS
# The configurations run side by side, each printing its report once it ends; then our own
# measure of two layout rules on the drawn core, and the pending list.
test: logic layout
	@mkdir -p build/test
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/test/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
