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

.PHONY: all logic layout rules measure read sim modes test pending datasheet clean

all: logic layout

# LOGIC
logic: $(LOGIC)

$(LOGIC): rtl/edesense_seq.sv $(wildcard logic/*)
	bash logic/build.sh

# LAYOUT
layout: $(LAYOUT)

# The kit's PCell library writes and removes fixed names in the temporary folder as it loads, so
# two builds at once (the layout faults run side by side) can delete each other's file: each
# build gets a temporary folder of its own.
$(LAYOUT): layout/sense_core.py
	@mkdir -p $(dir $@)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/sense_core.py -rd out=$@; \
	status=$$?; rm -rf $$scratch; exit $$status

# RULES
# LU.b and the wide-metal space, measured on the drawn core by our own script
rules: $(LAYOUT)
	python3 -m unittest layout/test_rules.py
	python3 layout/rules.py $(LAYOUT)

# MEASUREMENT TESTS
# The benches' measurement code on stub circuits with known answers, and the scripts that read
# the tools' reports and logs
measure:
	python3 -m unittest discover -s tests -t .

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
# measure of two layout rules on the drawn core, the tests of our measurement code, and the
# pending list.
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
	$(MAKE) --no-print-directory measure || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# DATASHEET
# The runs behind the datasheet's plots, one core each, then the plots. The read at tt stops or
# runs out of its 12 minutes (design notes, whole-macro read bench), so a failed run does not stop
# the target; the plot script names every plot whose run is missing or unfinished, and fails.
datasheet: logic layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	signoff sim -j 1 signoff/edesense.toml offset --corner tt --samples 50
	signoff sim -j 1 signoff/edesense.toml leak --corner ff_hot --at temp=-40,0,27,85
	signoff sim -j 1 signoff/edesense.toml read --corner tt || echo "datasheet: the read run failed, see above"
	signoff sim -j 1 signoff/edesense.toml model --corner tt || echo "datasheet: the model run failed, see above"
	python3 benches/datasheet_plots.py

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
