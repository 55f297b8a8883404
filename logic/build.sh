#!/bin/sh
set -e
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
mkdir -p build/logic
yosys -q -l build/logic/synth.log -c logic/synth.tcl
python3 logic/write_spice.py build/logic/edesense_seq.json \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
  logic/always_on.spice build/logic/edesense_logic.spice | tee build/logic/cells.txt
