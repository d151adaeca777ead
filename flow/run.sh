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
# The corner libraries are named in config.mk only, and the flow prints them back.
corner_lib() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" "print-$1" 2>/dev/null \
    | sed -n "s/^$1: //p"
}

number='^-?[0-9]+(\.[0-9]+)?$'
count='^[0-9]+$'
groups="comp range reset control code"
declare -A worst missing
unconstrained=""

# Keeps the smaller of a figure's value so far and this corner's.
take_worst() {
  if [[ -z ${worst[$1]:-} ]] || awk "BEGIN {exit !($2 < ${worst[$1]})}"; then
    worst[$1]=$2
  fi
}

for name in slow fast; do
  variable=$(echo "$name" | tr a-z A-Z)_LIB_FILES
  lib=$(corner_lib "$variable")
  [[ -n $lib && $lib != *" "* && -s $lib ]] || fail "config.mk names no single $variable"
  report=$log_dir/sta_$name.log
  CORNER_LIB=$lib RESULTS_DIR=$results \
    openroad -no_init -no_splash -exit "$project/flow/slack.tcl" > "$report" 2>&1 \
    || fail "timing at the $name corner failed; see $report"

  corner_setup=$(awk '$1 == "worst_setup_slack" {print $2}' "$report")
  corner_hold=$(awk '$1 == "worst_hold_slack" {print $2}' "$report")
  [[ $corner_setup =~ $number ]] || fail "no setup slack in $report"
  [[ $corner_hold =~ $number ]] || fail "no hold slack in $report"
  take_worst setup "$corner_setup"
  take_worst hold "$corner_hold"
  summary="setup $corner_setup ns, hold $corner_hold ns"

  # A group with no constrained path leaves its figure out, so that its row
  # fails as not measured while the other rows are still judged.
  for group in $groups; do
    slack=$(awk -v group="$group" '$1 == "group_slack" && $2 == group {print $3}' "$report")
    if [[ $slack == none ]]; then
      missing[$group]=1
      echo "flow: no constrained path in group $group at the $name corner" >&2
    elif [[ $slack =~ $number ]]; then
      take_worst "$group" "$slack"
      slack+=" ns"
    else
      fail "no slack of group $group in $report"
    fi
    summary+=", $group $slack"
  done

  corner_unconstrained=$(awk '$1 == "unconstrained_count" {print $2}' "$report")
  [[ $corner_unconstrained =~ $count ]] || fail "no unconstrained count in $report"
  if [[ -z $unconstrained ]] || (( corner_unconstrained > unconstrained )); then
    unconstrained=$corner_unconstrained
  fi
  echo "flow: $name corner, $summary, $corner_unconstrained unconstrained" >&2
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

echo "setup_slack_ns = ${worst[setup]}"
echo "hold_slack_ns = ${worst[hold]}"
echo "route_violations = $violations"
for group in $groups; do
  [[ -n ${missing[$group]:-} ]] || echo "${group}_slack_ns = ${worst[$group]}"
done
echo "unconstrained_count = $unconstrained"
