# SAR LOGIC

PYTHON ?= python3
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/sar_logic.sv
LOGIC_COSIM := $(LOGIC_BUILD)/sar_cosim.vvp

.PHONY: logic logic-cosim logic-check logic-test logic-reset logic-power

# Build only: the Icarus image that d_cosim loads in the converter decks
logic: logic-cosim

logic-cosim: $(LOGIC_COSIM)

$(LOGIC_COSIM): rtl/sar_cosim.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s sar_cosim -o $@ rtl/sar_cosim.sv $(LOGIC_RTL)

logic-check: logic-test logic-reset logic-power

logic-test:
	$(PYTHON) -m pytest -q tests/test_logic.py tests/test_netlist_fanout.py

logic-reset:
	sh benches/logic_reset.sh

logic-power:
	$(PYTHON) tools/logic_power.py
