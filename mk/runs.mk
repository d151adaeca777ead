# RUNS OUTSIDE CI
# Each writes under build/runs/ and prints the figures that the design notes record.

OUTSIDE := runs/outside_ci.toml
CROSSINGS := ff_hot_lowv,ss_cold_passive_low,ff_hot_passive_high
SHORT_BENCHES := startup switch_ron boot_stress sampler sampler_narrow cmp_noise cmp_delay preamp_op
JOBS ?= 4

.PHONY: crossings crossings-convert sampler-comparator mismatch linearity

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

mismatch: build
	-signoff sim $(OUTSIDE) convert --corner tt --samples 5 -j $(JOBS) --out build/runs/mismatch
	@cat build/runs/mismatch/spec/table.md

# capacitor matching on the model: DNL and INL by a fine ramp, seeded
linearity: build
	$(PYTHON) tools/linearity.py --out build/runs/linearity
