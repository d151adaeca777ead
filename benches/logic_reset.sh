#!/bin/sh
set -eu

# CHECK
# Given a log as its argument, the script only checks that log.
lines_of() {
  grep -c "^$2 = [0-9][0-9]*\$" "$1" || true
}

value() {
  sed -n "s/^$2 = \\([0-9][0-9]*\\)\$/\\1/p" "$1"
}

check() {
  if [ ! -s "$1" ]; then
    echo "logic_reset: no log at $1" >&2
    return 1
  fi

  # simulator and testbench errors
  errors=$(grep -Ei 'error|fatal|fail' "$1" || true)
  if [ -n "$errors" ]; then
    echo "logic_reset: $1 holds an error: $errors" >&2
    return 1
  fi

  for name in samples reset_samples unknown_outputs wrong_reset_values; do
    counts=$(lines_of "$1" "$name")
    if [ "$counts" != 1 ]; then
      echo "logic_reset: $1 holds $counts lines of $name, not one" >&2
      return 1
    fi
  done

  # A run that sampled nothing, or nothing under reset, has checked nothing.
  if [ "$(value "$1" samples)" -eq 0 ] || [ "$(value "$1" reset_samples)" -eq 0 ]; then
    echo "logic_reset: $1 took no samples, or none under reset" >&2
    return 1
  fi

  unknown=$(value "$1" unknown_outputs)
  if [ "$unknown" -ne 0 ]; then
    echo "logic_reset: $unknown outputs unknown after reset" >&2
    return 1
  fi
  wrong=$(value "$1" wrong_reset_values)
  if [ "$wrong" -ne 0 ]; then
    echo "logic_reset: $wrong outputs off their reset value under reset" >&2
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
status=0
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log" || status=$?
cat "$work/tb_reset.log"

check "$work/tb_reset.log"
if [ "$status" -ne 0 ]; then
  echo "logic_reset: vvp exited with $status" >&2
  exit 1
fi
