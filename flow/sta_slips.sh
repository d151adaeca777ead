#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export WORK_HOME=$project/build/flow

results=$WORK_HOME/results/sky130hd/sar_logic/base
runs=$project/build/runs/sta-slips

fail() {
  echo "sta_slips: $*" >&2
  exit 1
}

# ROUTED COPY
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s $results/$file ]] || fail "missing $results/$file; run make flow first"
done
rm -rf "$runs"
mkdir -p "$runs"
cp "$results"/6_final.{odb,sdc,spef} "$runs/"

# CORNERS
corner_lib() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" "print-$1" 2>/dev/null \
    | sed -n "s/^$1: //p"
}

declare -A lib
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib[$corner]=$(corner_lib "$variable")
  [[ -n ${lib[$corner]} && ${lib[$corner]} != *" "* && -s ${lib[$corner]} ]] \
    || fail "config.mk names no single $variable"
done

timing() {
  local script=$1 folder=$2 corner=$3 report=$4
  CORNER_LIB=${lib[$corner]} RESULTS_DIR=$folder \
    openroad -no_init -no_splash -exit "$script" > "$report" 2>&1 \
    || fail "$(basename "$script") at the $corner corner failed; see $report"
}

# SLIPS
# Each is one sed edit of the SDC that the flow wrote. An edit that no longer
# matches would time the constraints as built under a slip's name, so it fails.
declare -A edit=(
  [base]=''
  [range_full_period]='/range_sel/s/^set_input_delay 115.0000 \(.*-max\)/set_input_delay 125.0000 \1/'
  [range_rise_edge]='/range_sel/s/ -clock_fall//'
  [reset_full_period]='/rst_n/s/^set_input_delay 115.0000 \(.*-max\)/set_input_delay 125.0000 \1/'
  [reset_rise_edge]='/rst_n/s/ -clock_fall//'
  [control_1ns]='/^           \[get_ports {up_dummy}\]\] 5.0000$/s/5.0000/1.0000/'
  [control_output_delay]='$a set_output_delay 4.0000 -clock [get_clocks {clk}] [get_ports {up[*] dn[*] up_dummy dn_dummy track_h track_l top_on latch_clk}]'
  [control_no_bound]='/^set_max_delay\\$/{N;/dn\[0\]/{:a;N;/up_dummy}\]\] 5.0000/!ba;d}}'
  [code_2ns]='/^           \[get_ports {dout\[9\]}\]\] 10.0000$/s/10.0000/2.0000/'
  [code_1ns]='/^           \[get_ports {dout\[9\]}\]\] 10.0000$/s/10.0000/1.0000/'
  [code_no_bound]='/^set_max_delay\\$/{N;/done/{:a;N;/dout\[9\]}\]\] 10.0000/!ba;d}}'
)
slips="base range_full_period range_rise_edge reset_full_period reset_rise_edge
  control_1ns control_output_delay control_no_bound code_2ns code_1ns code_no_bound"
groups="comp range reset control code"
number='^-?[0-9]+(\.[0-9]+)?$'
count='^[0-9]+$'

# Keeps the smaller of a figure's value so far and this corner's
take_worst() {
  if [[ -z ${worst[$1]:-} ]] || awk "BEGIN {exit !($2 < ${worst[$1]})}"; then
    worst[$1]=$2
  fi
}

# Rows of one slip as the flow forms them, worst of the two corners
rows() {
  local folder=$1 name report figure group value unconstrained=0
  local -A worst=() missing=()
  for name in slow fast; do
    report=$folder/sta_$name.log
    for figure in setup hold; do
      value=$(awk -v key="worst_${figure}_slack" '$1 == key {print $2}' "$report")
      [[ $value =~ $number ]] || fail "no $figure slack in $report"
      take_worst "$figure" "$value"
    done
    for group in $groups; do
      value=$(awk -v group="$group" '$1 == "group_slack" && $2 == group {print $3}' "$report")
      if [[ $value == none ]]; then
        missing[$group]=1
      elif [[ $value =~ $number ]]; then
        take_worst "$group" "$value"
      else
        fail "no slack of group $group in $report"
      fi
    done
    value=$(awk '$1 == "unconstrained_count" {print $2}' "$report")
    [[ $value =~ $count ]] || fail "no unconstrained count in $report"
    if (( value > unconstrained )); then
      unconstrained=$value
    fi
  done

  local line="setup_slack_ns = ${worst[setup]}, hold_slack_ns = ${worst[hold]}"
  for group in $groups; do
    if [[ -n ${missing[$group]:-} ]]; then
      line+=", ${group}_slack_ns missing"
    else
      line+=", ${group}_slack_ns = ${worst[$group]}"
    fi
  done
  echo "$line, unconstrained_count = $unconstrained"
}

for slip in $slips; do
  folder=$runs/$slip
  mkdir -p "$folder"
  ln -s ../6_final.odb "$folder/6_final.odb"
  ln -s ../6_final.spef "$folder/6_final.spef"
  sed -e "${edit[$slip]}" "$runs/6_final.sdc" > "$folder/6_final.sdc"

  status=0
  diff "$runs/6_final.sdc" "$folder/6_final.sdc" > "$folder/sdc.diff" || status=$?
  case $status in
    0) [[ $slip == base ]] || fail "the edit of $slip changes nothing in 6_final.sdc" ;;
    1) [[ $slip != base ]] || fail "the base SDC differs from the routed one" ;;
    *) fail "no diff of the SDC of $slip" ;;
  esac

  for corner in slow fast; do
    timing "$project/flow/slack.tcl" "$folder" "$corner" "$folder/sta_$corner.log"
  done
  line=$(rows "$folder")
  echo "$slip: $line" | tee -a "$runs/rows.txt"
done

# CLOCK-TO-OUTPUT DELAYS
for corner in slow fast; do
  timing "$project/flow/output_delays.tcl" "$runs/base" "$corner" "$runs/output_delays_$corner.log"
done
python3 "$project/tools/output_delays.py" \
  --slow "$runs/output_delays_slow.log" --fast "$runs/output_delays_fast.log" \
  | tee "$runs/output_delays.txt"
