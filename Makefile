PYTHON ?= python3
CONFIG := signoff/mosnib.toml
CORNER ?= tt

.PHONY: all build test convert signoff pending clean

all: build

include mk/logic.mk
include mk/layout.mk
include mk/runs.mk

build: logic layout

test: build
	$(PYTHON) -m pytest

# signoff sim exits non-zero while the model's row is not measured, so the codes
# and the reference currents are printed whenever the run left them.
convert: build
	-signoff sim $(CONFIG) convert --corner $(CORNER)
	@grep -E '^vref[pn]_sink_' build/signoff/mosnib.sim.convert/spec/convert/$(CORNER)/run.log
	@cat build/signoff/mosnib.sim.convert/spec/convert/$(CORNER)/post.log

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
