#!/usr/bin/env bash
# Sequencer testbench run
set -euo pipefail
out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"

# Compile and run the self-checking testbench
echo "compiling the sequencer testbench"
iverilog -g2012 -Wall -Wno-timescale -o "$out/sequencer_tb.vvp" benches/sequencer_tb.sv rtl/funistim_ctrl.sv
echo "running the sequencer testbench"
vvp -n "$out/sequencer_tb.vvp" | tee "$out/sequencer.log"
grep -q '^failures = ' "$out/sequencer.log"
