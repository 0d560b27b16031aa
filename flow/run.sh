#!/usr/bin/env bash
# Usage: flow/run.sh [dt_cal|dt_temp], dt_cal by default.
# LVS is left out because the flow's `make lvs` fails as installed for ihp-sg13g2.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() { echo "flow: $*" >&2; exit 1; }

block=${1:-dt_cal}
case $block in
  dt_cal|dt_temp) ;;
  *) fail "no such logic block: $block" ;;
esac

work=$root/build/flow/$block
rm -rf "$work"
mkdir -p "$work"

# synthesis to routing
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_BLOCK="$block" WORK_HOME="$work" \
  NUM_CORES=2 route > "$work/make.log" 2>&1 \
  || { tail -n 40 "$work/make.log" >&2; fail "the flow stopped, see $work/make.log"; }
results=$work/results/ihp-sg13g2/$block/base
logs=$work/logs/ihp-sg13g2/$block/base
odb=$results/5_route.odb
[[ -f $odb ]] || fail "no routed database"

# parasitics
export ODB=$odb SPEF=$work/$block.spef RCX_RULES=$platform/rcx_patterns.rules
openroad -exit -no_init -threads 2 "$root/flow/extract.tcl" > "$work/extract.log" 2>&1 \
  || { cat "$work/extract.log" >&2; fail "extraction failed"; }
[[ -s $SPEF ]] || fail "no parasitics written"

# timing, one library corner a session
export SDC=$root/flow/$block.sdc
for corner in slow fast typ; do
  case $corner in
    slow) LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ)  LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  export LIB REPORT=$work/sta_$corner.rpt
  openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { cat "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
done

number='^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
value() {
  local file=$1 key=$2 found
  found=$(awk -v key="$key" '$1 == key { print $2 }' "$file" 2>/dev/null || true)
  [[ $(wc -l <<< "$found") -eq 1 && $found =~ $number ]] || fail "no $key in $file"
  echo "$found"
}

# timing figures
setup=() hold=() timing_violations=0
for corner in slow fast; do
  report=$work/sta_$corner.rpt
  slack=$(value "$report" setup_slack_ns)
  setup+=("$slack")
  slack=$(value "$report" hold_slack_ns)
  hold+=("$slack")
  for key in setup_violations hold_violations slew_violations cap_violations fanout_violations; do
    count=$(value "$report" $key)
    timing_violations=$((timing_violations + count))
  done
done

# leakage at the typical library (1.2 V, 25 C)
leakage=$(value "$work/sta_typ.rpt" leakage_nw)

# violations: routing drc and antenna from the detailed router, and the timing counts at
# both corners (setup, hold, slew, capacitance and fanout)
route_json=$logs/5_2_route.json
[[ -f $route_json ]] || fail "no metrics of detailed routing"
metric() {
  local found
  found=$(jq -r --arg key "$1" '.[$key] // empty' "$route_json")
  [[ $found =~ ^[0-9]+$ ]] || fail "no $1 in $route_json"
  echo "$found"
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
worst_setup=$(worst "${setup[@]}")
worst_hold=$(worst "${hold[@]}")
echo "violations = $((drc + antenna + timing_violations))"
printf 'setup_slack_ns = %.3f\n' "$worst_setup"
printf 'hold_slack_ns = %.3f\n' "$worst_hold"
printf 'leakage_nw = %.1f\n' "$leakage"
