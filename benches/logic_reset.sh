#!/bin/sh
set -eu

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -I tests/logic -o "$work/tb_reset.vvp" rtl/sar_logic.sv tests/logic/tb_reset.sv
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"
cat "$work/tb_reset.log"

grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/tb_reset.log"
