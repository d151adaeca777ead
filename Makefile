PYTHON ?= python3
CONFIG := signoff/mosnib.toml
CORNER ?= tt

.PHONY: all build test convert signoff pending clean

all: build

include mk/logic.mk

build: logic

test: build
	$(PYTHON) -m pytest

# signoff sim exits non-zero while the model's row is not measured, so the codes
# are printed whenever the run left them.
convert: build
	-signoff sim $(CONFIG) convert --corner $(CORNER)
	@cat build/signoff/mosnib.sim.convert/spec/convert/$(CORNER)/post.log

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
