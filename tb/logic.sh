#!/usr/bin/env bash
# The bench "logic": the reset test, then the calibration logic's cases in Icarus against the
# model's search rule. It exits non-zero when a build or a run fails, a case does not end or a
# figure is missing.
set -euo pipefail
out=build/tb
mkdir -p "$out"

bash tb/logic_reset.sh

cases=(search_x0.70 search_x0.85 search_x1.00 search_x1.20 search_x1.50 search_end_63 search_end_0
       count_64_kept count_saturates win_high_at_arming en_rise_inside_win win_stuck_high
       pd_inside_window pd_window_last_cycle pd_at_decision en_toggle_in_pd en_high_through_pd
       rst_inside_search)

# frequency table at typ, 64 lines "code freq_hz"
table="$out/freq_typ.txt"
python3 -m drytick.model table --corner typ > "$table"

iverilog -g2012 -o "$out/dt_cal_tb.vvp" tb/dt_cal_tb.sv rtl/dt_cal.sv 2> "$out/iverilog_tb.log" \
  || { cat "$out/iverilog_tb.log" >&2; exit 1; }
status=0
vvp -n "$out/dt_cal_tb.vvp" +table="$table" > "$out/cases.log" 2> "$out/cases.err" || status=$?
cat "$out/cases.err" >&2
[ "$status" -eq 0 ] || { echo "logic bench: vvp exited with $status" >&2; exit 1; }
grep -q '^end of cases$' "$out/cases.log" || { echo "logic bench: the cases did not run to their end" >&2; exit 1; }

missing=0
for name in "${cases[@]}"; do
  grep -qE "^case ${name//./\\.}: [0-9]+ failed checks$" "$out/cases.log" \
    || { echo "logic bench: case $name did not end" >&2; missing=$((missing + 1)); }
done
ran=$(sed -n 's/^cases_run = \([0-9][0-9]*\)$/\1/p' "$out/cases.log")
[ "$missing" -eq 0 ] && [ "$ran" = "${#cases[@]}" ] \
  || { echo "logic bench: ${ran:-no} cases run of ${#cases[@]}" >&2; exit 1; }

grep -E '^failures = [0-9]+$' "$out/cases.log" || { echo "logic bench: no failures figure" >&2; exit 1; }
grep -E '^case .*: [0-9]+ failed checks$' "$out/cases.log" | grep -v ': 0 failed checks$' >&2 || true
echo "logic bench: $ran cases run" >&2
