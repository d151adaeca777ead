#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export WORK_HOME=$project/build/flow

log_dir=${SIGNOFF_DIR:-$WORK_HOME}
mkdir -p "$log_dir"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
# Every run starts clean, because the flow's make rules do not follow edits to
# config.mk.
rm -rf "$WORK_HOME"/{logs,objects,reports,results}
mkdir -p "$WORK_HOME"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    > "$log_dir/flow.log" 2>&1; then
  tail -n 30 "$log_dir/flow.log" >&2
  fail "the flow failed; see $log_dir/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

results=$WORK_HOME/results/sky130hd/sar_logic/base
logs=$WORK_HOME/logs/sky130hd/sar_logic/base
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# STATIC TIMING
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
number='^-?[0-9]+(\.[0-9]+)?$'
setup=""
hold=""
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  report=$log_dir/sta_$name.log
  CORNER_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib RESULTS_DIR=$results \
    openroad -no_init -no_splash -exit "$project/flow/slack.tcl" > "$report" 2>&1 \
    || fail "timing at the $name corner failed; see $report"

  corner_setup=$(awk '$1 == "worst_setup_slack" {print $2}' "$report")
  corner_hold=$(awk '$1 == "worst_hold_slack" {print $2}' "$report")
  [[ $corner_setup =~ $number ]] || fail "no setup slack in $report"
  [[ $corner_hold =~ $number ]] || fail "no hold slack in $report"
  echo "flow: $name corner, setup $corner_setup ns, hold $corner_hold ns" >&2

  if [[ -z $setup ]] || awk "BEGIN {exit !($corner_setup < $setup)}"; then
    setup=$corner_setup
  fi
  if [[ -z $hold ]] || awk "BEGIN {exit !($corner_hold < $hold)}"; then
    hold=$corner_hold
  fi
done

# ROUTE VIOLATIONS
metrics=$logs/5_2_route.json
[[ -s $metrics ]] || fail "missing $metrics"
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if isinstance(value, bool) or not isinstance(value, int):
    sys.exit(1)
print(value)
' "$metrics") || fail "no violation count in $metrics"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
