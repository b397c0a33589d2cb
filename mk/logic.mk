# Sequencer logic: d_cosim library, Icarus bench, OpenROAD flow

SEQ_SOURCES := rtl/stillwake_seq_cosim.sv rtl/stillwake_seq.sv
SEQ_LIB := build/seq/stillwake_seq.so
SEQ_LIB_WORK := build/seq/vlnggen

.PHONY: seq-lib seqbench flow

seq-lib: $(SEQ_LIB)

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
