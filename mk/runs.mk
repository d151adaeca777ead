# RUNS OUTSIDE CI
# Each writes under build/runs/ and prints the figures that the design notes record.

OUTSIDE := runs/outside_ci.toml
CROSSINGS := ff_hot_lowv,ss_cold_passive_low,ff_hot_passive_high
SHORT_BENCHES := startup switch_ron boot_stress sampler sampler_narrow cmp_noise cmp_delay preamp_op
JOBS ?= 4

.PHONY: crossings crossings-convert sampler-comparator mismatch linearity input-charge source-resistance model-slips
.PHONY: routed-delays routed-timing

# each block's shortest bench at every crossing, then the converter, whose shortest bench is convert
crossings: build
	-signoff sim $(OUTSIDE) $(SHORT_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/runs/crossings
	@cat build/runs/crossings/spec/table.md

crossings-convert: build
	-signoff sim $(OUTSIDE) convert --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/runs/crossings-convert
	@cat build/runs/crossings-convert/spec/table.md

sampler-comparator: build
	-signoff sim $(OUTSIDE) sampler_comparator sampler_codes sampler --corner tt -j 3 --out build/runs/sampler-comparator
	@cat build/runs/sampler-comparator/spec/table.md

# charge kicked into each input at the start of track, and the input capacitance
input-charge: build
	-signoff sim $(OUTSIDE) input_charge --corner tt --out build/runs/input-charge
	@cat build/runs/input-charge/spec/table.md

# the sampler's SFDR with 1 k to 10 kOhm of source resistance a side
source-resistance: build
	-signoff sim $(OUTSIDE) sampler_source_narrow sampler_source_wide --corner tt -j 2 --out build/runs/source-resistance
	@cat build/runs/source-resistance/spec/table.md

mismatch: build
	-signoff sim $(OUTSIDE) convert --corner tt --samples 5 -j $(JOBS) --out build/runs/mismatch
	@cat build/runs/mismatch/spec/table.md

# capacitor matching on the model: DNL and INL by a fine ramp, seeded
linearity: build
	$(PYTHON) tools/linearity.py --out build/runs/linearity

# convert's model with its attenuation at 0.5 and with its offset's sign flipped, on a
# finished convert run (CONVERT_RUN, default the last make convert at CORNER)
CONVERT_RUN ?= build/signoff/mosnib.sim.convert/spec/convert/$(CORNER)
model-slips: build
	$(PYTHON) tools/model_slips.py $(CONVERT_RUN) --out build/runs/model-slips

# the routed logic's slow-corner output delays into cells/logic_io.sp, after make flow
routed-delays:
	$(PYTHON) tools/routed_delays.py

# the converter at ss_cold with those delays on every logic output and CLK at 45 % duty,
# and the charge that the MSB driver passes from VREFP to VREFN as up and dn overlap
ROUTED := build/runs/routed-timing/spec
routed-timing: build
	-signoff sim $(OUTSIDE) convert_routed capdrv_overlap --corner ss_cold -j 1 --out build/runs/routed-timing
	@cat $(ROUTED)/table.md
	@grep -E "^(wide|narrow) |_ua =|_delay_|done_count|err_" $(ROUTED)/convert_routed/ss_cold/command.log
	@grep -E "^overlap_" $(ROUTED)/capdrv_overlap/ss_cold/run.log
