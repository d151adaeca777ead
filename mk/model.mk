# REAL-NUMBER MODEL

PYTHON ?= python3
MODEL_BUILD ?= build/model
MODEL_COMMON := model/mosnib_plusargs.sv model/mosnib_comparator.sv
MODEL_SOURCES := rtl/sar_logic.sv $(MODEL_COMMON) model/mosnib_analog.sv tests/model/tb_mosnib.sv
MODEL_BIN := $(MODEL_BUILD)/obj/Vtb_mosnib
COMPARATOR_SOURCES := $(MODEL_COMMON) tests/model/tb_comparator.sv
COMPARATOR_BIN := $(MODEL_BUILD)/comparator/Vtb_comparator
MODEL_PLUSARGS := tests/model/typical.plusargs
# The testbench's own processes use blocking assignments, initial values and a
# variable delay on purpose, which -Wall would flag.
MODEL_FLAGS := --binary --timing -Wall -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET -Wno-ZERODLY \
  --build-jobs 2 -CFLAGS -O1

.PHONY: model-build model-test

model-build: $(MODEL_BIN) $(COMPARATOR_BIN)

$(MODEL_BIN): $(MODEL_SOURCES) mk/model.mk
	mkdir -p $(MODEL_BUILD)
	verilator $(MODEL_FLAGS) --top-module tb_mosnib -Mdir $(MODEL_BUILD)/obj $(MODEL_SOURCES)

$(COMPARATOR_BIN): $(COMPARATOR_SOURCES) mk/model.mk
	mkdir -p $(MODEL_BUILD)
	verilator $(MODEL_FLAGS) --top-module tb_comparator -Mdir $(MODEL_BUILD)/comparator $(COMPARATOR_SOURCES)

model-test: model-build
	$(MODEL_BIN) +out=$(MODEL_BUILD) $(shell cat $(MODEL_PLUSARGS)) | tee $(MODEL_BUILD)/tb.log
	grep -q '^failures = 0$$' $(MODEL_BUILD)/tb.log
	$(PYTHON) -m benches.command_decks check-echo $(MODEL_PLUSARGS) $(MODEL_BUILD)/tb.log
	$(PYTHON) -m mosnib_meas.codes_spectrum $(MODEL_BUILD)/codes_narrow.txt --cycles 983 --name narrow
	$(PYTHON) -m mosnib_meas.codes_spectrum $(MODEL_BUILD)/codes_wide.txt --cycles 983 --name wide
