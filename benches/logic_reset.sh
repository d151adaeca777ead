#!/bin/sh
set -eu

# CHECK
# Fails unless the log holds exactly one count of unknown outputs and it is 0.
# Given a log as its argument, the script only checks that log.
check() {
  if [ ! -s "$1" ]; then
    echo "logic_reset: no log at $1" >&2
    return 1
  fi
  counts=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$1" || true)
  if [ "$counts" != 1 ]; then
    echo "logic_reset: $1 holds $counts counts of unknown outputs, not one" >&2
    return 1
  fi
  unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$1")
  if [ "$unknown" -ne 0 ]; then
    echo "logic_reset: $unknown outputs unknown after reset" >&2
    return 1
  fi
}

if [ $# -gt 0 ]; then
  check "$1"
  exit
fi

# RUN
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -I tests/logic -o "$work/tb_reset.vvp" rtl/sar_logic.sv tests/logic/tb_reset.sv
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"
cat "$work/tb_reset.log"

check "$work/tb_reset.log"
