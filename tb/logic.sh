#!/bin/sh
# The logic's reset test in Icarus. It runs in the bench's own folder and fails on any error.
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/ctrl_reset_tb.vvp" tb/ctrl_reset_tb.sv rtl/*.sv
vvp -n "$out/ctrl_reset_tb.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; exit 1; }
grep -E '^reset_unknowns = [0-9]+$' "$out/reset.log" || { echo "reset test printed no count" >&2; exit 1; }
