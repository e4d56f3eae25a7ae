#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$run/results/sky130hd/ensora_ctrl/base
reports=$run/reports/sky130hd/ensora_ctrl/base
logs=$run/logs/sky130hd/ensora_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

# Every run starts from the source, since the flow's make does not see a change of its settings.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/timing"
mkdir -p "$run/timing"

# A make that calls this script passes on its flags and variables; the flow's make must see none of them.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
export WORK_HOME=$run DESIGN_CONFIG=$root/flow/config.mk NUM_CORES=${NUM_CORES:-4}
(cd "$run" && make -f "$FLOW_HOME/Makefile" finish) > "$run/flow.log" 2>&1 ||
  { tail -n 30 "$run/flow.log" >&2; fail "the flow failed; see $run/flow.log"; }

# Violations
# The router's report is empty when it ends clean, so its count is checked against the router's own last line.
drc=$reports/5_route_drc.rpt
route=$logs/5_2_route.log
[[ -f $drc ]] || fail "no detailed-route DRC report at $drc"
drc_count=$(grep -c '^violation type:' "$drc" || true)
routed=$(sed -n 's/^.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route" | tail -n 1)
[[ $routed == "$drc_count" ]] || fail "$drc lists $drc_count violations and $route ends with '$routed'"
antenna_count=$(sed -n 's/^.*Found \([0-9][0-9]*\) net violations.*$/\1/p' "$route" | tail -n 1)
[[ $antenna_count =~ ^[0-9]+$ ]] || fail "no antenna count in $route"

# Corner timing
# One corner is loaded in each session.
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in slow fast; do
  case $corner in
    slow) export TIMING_LIBRARY=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib TIMING_RULES=$rules/rules.openrcx.sky130A.max.calibre ;;
    fast) export TIMING_LIBRARY=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib TIMING_RULES=$rules/rules.openrcx.sky130A.min.calibre ;;
  esac
  export TIMING_RESULTS=$results TIMING_CONSTRAINTS=$root/flow/constraint.sdc TIMING_SPEF=$run/timing/$corner.spef
  (cd "$run/timing" && openroad -no_init -no_splash -exit "$root/flow/corner.tcl") > "$run/timing/$corner.log" 2>&1 ||
    fail "the $corner timing session failed; see $run/timing/$corner.log"
  if grep -q 'ERROR' "$run/timing/$corner.log"; then fail "errors in $run/timing/$corner.log"; fi
done

figure() {
  sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -n 1
}
finite() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] && awk -v x="$1" 'BEGIN { exit !(x > -1e20 && x < 1e20) }'
}
setup=() hold=()
for corner in slow fast; do
  log=$run/timing/$corner.log
  setup+=("$(figure setup_slack_ns "$log")") hold+=("$(figure hold_slack_ns "$log")")
done
area=$(figure area_um2 "$run/timing/slow.log")
for value in "${setup[@]}" "${hold[@]}" "$area"; do
  finite "$value" || fail "a figure is missing or not finite: '$value'"
done

echo "violations = $((drc_count + antenna_count))"
echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
echo "area_um2 = $area"
