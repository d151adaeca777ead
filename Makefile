PYTHON ?= python3
CONFIG := signoff/mosnib.toml
export PDK_ROOT ?= /opt/pdk
CORNER ?= tt

.PHONY: all build test convert signoff pending clean

all: build

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/runs.mk
include mk/slips.mk

build: logic layout model-build

test: build
	$(PYTHON) -m pytest

# The command bench prints the codes, the fit, the reference currents and the
# model's codes on the same points; its log stays in the run folder.
convert: build
	signoff sim $(CONFIG) convert --corner $(CORNER)
	@cat build/signoff/mosnib.sim.convert/spec/convert/$(CORNER)/command.log

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
