# Sequencer logic: d_cosim library, gate-level SPICE, Icarus bench, OpenROAD flow

SEQ_SOURCES := rtl/stillwake_seq_cosim.sv rtl/stillwake_seq.sv
SEQ_LIB := build/seq/stillwake_seq.so
SEQ_LIB_WORK := build/seq/vlnggen
SEQ_RESULTS := build/flow/results/sky130hd/stillwake_seq/base
SEQ_GATES := build/seq/stillwake_seq_gates.spice
FLOW_INPUTS := rtl/stillwake_seq.sv flow/config.mk flow/stillwake_seq.sdc flow/timing.tcl flow/run.sh

.PHONY: seq-lib seq-gates seqbench flow

seq-lib: $(SEQ_LIB)

seq-gates: $(SEQ_GATES)

# vlnggen names the library after its first .v argument and writes .so for SystemVerilog sources, so the
# result is renamed. ngspice exits with status 0 even when the build fails, hence the test for the file.
$(SEQ_LIB): $(SEQ_SOURCES)
	rm -rf $(SEQ_LIB_WORK) $@
	mkdir -p $(SEQ_LIB_WORK)
	cd $(SEQ_LIB_WORK) && ngspice vlnggen -- --top-module stillwake_seq_cosim \
	  $(addprefix $(CURDIR)/,$(SEQ_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(SEQ_LIB_WORK)/.so || { cat $(SEQ_LIB_WORK)/vlnggen.log; exit 1; }
	mv $(SEQ_LIB_WORK)/.so $@

seqbench:
	bash benches/seqbench/run.sh

flow:
	bash flow/run.sh

# The flow bench of sign-off runs the same script again and rewrites build/flow, so the gate-level
# SPICE is kept in build/seq, where the benches read it.
$(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.def &: $(FLOW_INPUTS)
	bash flow/run.sh

$(SEQ_GATES): $(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.def netlist/stillwake_seq.spice flow/gates_spice.py
	$(PYTHON) flow/gates_spice.py $(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.def \
	  --ports netlist/stillwake_seq.spice --output $@
