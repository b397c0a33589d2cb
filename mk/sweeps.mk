# Sweeps too long for CI; their results are recorded in the design notes

SWEEP_JOBS ?= 4

.PHONY: crossings mismatch40 tune-mismatch40 wake-gates

# the benches at the crossings of process, supply, temperature and passives
crossings: build
	signoff sim benches/crossings/crossings.toml trim startup wake cmloop cmout gmdc \
	  -j $(SWEEP_JOBS) --out build/crossings

# the common-mode and HD3 rows with 40 mismatch samples at the three locked corners
mismatch40: build
	signoff sim signoff/stillwake.toml cmout hd3 --corner tt,ss_cold,ff_hot --samples 40 \
	  -j $(SWEEP_JOBS) --out build/mismatch40

# the tuning loop with 40 mismatch samples at the three locked corners: the master's offset in the
# two static chopper phases and what the running chopper leaves of it
tune-mismatch40: build
	signoff sim signoff/stillwake.toml tuneloop --corner tt,ss_cold,ff_hot --samples 40 \
	  -j $(SWEEP_JOBS) --out build/tune_mismatch40

# the wake bench at tt with the sequencer's gate-level netlist in place of its d_cosim model
WAKE_GATES_DECK := build/wake_gates/wake.sp

wake-gates: build
	@mkdir -p build/wake_gates
	sed 's|^\.include $$ROOT/netlist/stillwake_seq\.spice$$|.include $$ROOT/build/seq/stillwake_seq_gates.spice|' \
	  benches/wake.sp > $(WAKE_GATES_DECK)
	@grep -q '^\.include $$ROOT/build/seq/stillwake_seq_gates\.spice$$' $(WAKE_GATES_DECK) \
	  && ! grep -q 'netlist/stillwake_seq\.spice' $(WAKE_GATES_DECK) \
	  || { echo "the gate-level view is not swapped into $(WAKE_GATES_DECK)"; exit 1; }
	signoff sim benches/wake_gates/wake_gates.toml wake --corner tt -j $(SWEEP_JOBS) --out build/wake_gates/run
