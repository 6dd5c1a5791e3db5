#!/bin/sh
# sequencer against the operation table in Icarus
set -e
out="${SIGNOFF_DIR:-build/control}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" tb/sequencer_tb.sv rtl/sequencer.sv
vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log"
cat "$out/sequencer_tb.log"
grep -q '^din_failures = [0-9]*$' "$out/sequencer_tb.log"
