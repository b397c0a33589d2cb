# Sweeps too long for CI; their results are recorded in the design notes

SWEEP_JOBS ?= 4

.PHONY: crossings mismatch40

# the benches at the crossings of process, supply, temperature and passives
crossings: build
	signoff sim benches/crossings/crossings.toml trim startup wake cmloop cmout gmdc \
	  -j $(SWEEP_JOBS) --out build/crossings

# the common-mode and HD3 rows with 40 mismatch samples at the three locked corners
mismatch40: build
	signoff sim signoff/stillwake.toml cmout hd3 --corner tt,ss_cold,ff_hot --samples 40 \
	  -j $(SWEEP_JOBS) --out build/mismatch40
