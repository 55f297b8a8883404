#!/bin/sh
# Runs the sequencer's reset test and its bench through the shell model in Icarus.
set -eu
ROOT=$(pwd)
OUT=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$OUT"
cd "$OUT"

# RESET TEST
iverilog -g2012 -o reset_test.vvp "$ROOT/rtl/edesense_seq.sv" "$ROOT/tb/reset_test.sv"
vvp -n reset_test.vvp > reset_test.log
cat reset_test.log

# BENCH
iverilog -g2012 -o logic_bench.vvp "$ROOT/rtl/edesense_seq.sv" "$ROOT/tb/edesense_logic.sv" \
  "$ROOT/tb/analog_model.sv" "$ROOT/tb/logic_bench.sv"
vvp -n logic_bench.vvp > logic_bench.log
cat logic_bench.log

# A run that ends without its figure failed, and so does one where the RTL's own assertions fired.
grep -q '^unknown_outputs = ' reset_test.log
grep -q '^failures = ' logic_bench.log
if grep -q '^ERROR' reset_test.log logic_bench.log; then
  echo "assertions of the RTL failed" >&2
  exit 1
fi
