#!/usr/bin/env bash
# The bench "temp_logic": the converter logic's reset test, then its cases in Icarus against a
# behavioural dt_tsense. It exits non-zero when a build or a run fails, a case does not end or a
# figure is missing.
set -euo pipefail
out=build/tb/temp
mkdir -p "$out"

# reset test
iverilog -g2012 -o "$out/dt_temp_reset_tb.vvp" tb/dt_temp_reset_tb.sv rtl/dt_temp.sv 2> "$out/iverilog_reset.log" \
  || { cat "$out/iverilog_reset.log" >&2; exit 1; }
vvp -n "$out/dt_temp_reset_tb.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log" || { echo "temp_logic: no reset_unknowns figure" >&2; exit 1; }
grep -q '^reset_mismatches = [0-9][0-9]*$' "$out/reset.log" || { echo "temp_logic: no reset_mismatches figure" >&2; exit 1; }
grep -E '^reset_(unknowns|mismatches) = ' "$out/reset.log"
grep '^outputs after reset' "$out/reset.log" >&2

# cases
cases=(conversion quantization_sweep tosc_at_clk_edge saturation_4095 tosc_stuck start_during_search
       search_aborts search_aborts_block_a pd_aborts start_ignored rst_inside_conversion)

iverilog -g2012 -o "$out/dt_temp_tb.vvp" tb/dt_temp_tb.sv rtl/dt_temp.sv 2> "$out/iverilog_tb.log" \
  || { cat "$out/iverilog_tb.log" >&2; exit 1; }
status=0
vvp -n "$out/dt_temp_tb.vvp" > "$out/cases.log" 2> "$out/cases.err" || status=$?
cat "$out/cases.err" >&2
[ "$status" -eq 0 ] || { echo "temp_logic: vvp exited with $status" >&2; exit 1; }
grep -q '^end of cases$' "$out/cases.log" || { echo "temp_logic: the cases did not run to their end" >&2; exit 1; }

missing=0
for name in "${cases[@]}"; do
  grep -qE "^case ${name}: [0-9]+ failed checks$" "$out/cases.log" \
    || { echo "temp_logic: case $name did not end" >&2; missing=$((missing + 1)); }
done
ran=$(sed -n 's/^cases_run = \([0-9][0-9]*\)$/\1/p' "$out/cases.log")
[ "$missing" -eq 0 ] && [ "$ran" = "${#cases[@]}" ] \
  || { echo "temp_logic: ${ran:-no} cases run of ${#cases[@]}" >&2; exit 1; }

grep -E '^  worst count error' "$out/cases.log" >&2 || { echo "temp_logic: no quantization figures" >&2; exit 1; }
grep -E '^failures = [0-9]+$' "$out/cases.log" || { echo "temp_logic: no failures figure" >&2; exit 1; }
grep -E '^case .*: [0-9]+ failed checks$' "$out/cases.log" >&2
echo "temp_logic: $ran cases run" >&2
