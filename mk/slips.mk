# DESIGN SLIPS OUTSIDE CI
# Each applies one patch from runs/slips to a copy of the tree and runs the bench
# that should see it; the design notes keep the results.

SLIP_RUNS := build/runs/slips
MODEL_SLIPS := boot_cap_thirtieth boot_cap_hundredth boot_cap_grounded leg_width_hundredth bias_resistor_tenfold

.PHONY: lsb-swap model-fault-slips

lsb-swap: build
	bash tools/run_patched.sh runs/slips/lsb_drivers_swapped.patch signoff/mosnib.toml convert tt $(SLIP_RUNS)/lsb_drivers_swapped

# the model bench at the two corners that bound the bootstrap's drive
model-fault-slips: build
	for slip in $(MODEL_SLIPS); do \
	  bash tools/run_patched.sh runs/slips/$$slip.patch signoff/mosnib.toml model tt,ff_hot $(SLIP_RUNS)/$$slip || exit 1; \
	done

# routed logic timed with one constraint slipped at a time, and its output delays,
# on the routed results already in build/flow (make flow first)
.PHONY: sta-slips
sta-slips:
	bash flow/sta_slips.sh

# the preamp's loads at a tenth of their length, schematic and layout together;
# cmp_noise is the first bench that the model depends on
.PHONY: preamp-short-loads
preamp-short-loads: build
	bash tools/run_patched.sh tests/faults/preamp_short_loads.patch signoff/mosnib.toml cmp_noise tt,ss_cold,ff_hot $(SLIP_RUNS)/preamp_short_loads
