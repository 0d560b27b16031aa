#!/usr/bin/env bash
# The logic's reset test (review R4) in Icarus Verilog, run first by tb/logic.sh in the bench
# "logic" (no corners). Prints the figure lines; exits non-zero if the build or the run fails or
# a figure is missing.
set -euo pipefail
out=build/tb
mkdir -p "$out"
iverilog -g2012 -o "$out/dt_cal_reset_tb.vvp" tb/dt_cal_reset_tb.sv rtl/dt_cal.sv 2> "$out/iverilog.log" \
  || { cat "$out/iverilog.log" >&2; exit 1; }
vvp -n "$out/dt_cal_reset_tb.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log" || { echo "no reset_unknowns figure" >&2; exit 1; }
grep -q '^reset_mismatches = [0-9][0-9]*$' "$out/reset.log" || { echo "no reset_mismatches figure" >&2; exit 1; }
grep -v '^outputs after reset' "$out/reset.log" | grep -E '^reset_(unknowns|mismatches) = ' 
grep '^outputs after reset' "$out/reset.log" >&2
