# stillwake: netlists, sequencer library, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := stillwake_gm stillwake_cmfb stillwake_clamp stillwake_capx stillwake_capy stillwake_bias stillwake_ctl stillwake_tune
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= /usr/bin/python3

.PHONY: all build netlists test pytest signoff clean

all: build
	signoff sim signoff/stillwake.toml function --corner tt

build: netlists seq-lib seq-gates

netlists: $(NETLISTS) build/xschem/gm_fixtures.spice build/xschem/gm_schematic.spice

# xschem needs its user folder, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; exit 1; }

# Control, bias and CMFB as plain subcircuits, for the decks of the transconductor's own
# configuration. xschem writes a top cell with its .subckt and .ends commented out.
FIXTURES := stillwake_ctl stillwake_bias stillwake_cmfb stillwake_tune

build/xschem/gm_fixtures.spice: $(patsubst %,build/xschem/%.spice,$(FIXTURES))
	sed 's/^\*\*\.subckt/.subckt/; s/^\*+ /+ /; s/^\*\*\.ends/.ends/; /^\.end$$/d' $^ > $@
	@test "$$(grep -c '^\.subckt ' $@)" -eq 4 || { echo "expected 4 subcircuits in $@"; exit 1; }

# The schematic transconductor under its own name, beside an extracted one in gmdc
build/xschem/gm_schematic.spice: build/xschem/stillwake_gm.spice
	sed 's/^\*\*\.subckt stillwake_gm /.subckt stillwake_gm_sch /; s/^\*\*\.ends/.ends/; /^\.end$$/d' $< > $@
	@test "$$(grep -c '^\.subckt stillwake_gm_sch ' $@)" -eq 1 || { echo "no subcircuit stillwake_gm_sch in $@"; exit 1; }

xschem/stillwake_capx.sch xschem/stillwake_capy.sch: xschem/make_caps.sh
	sh xschem/make_caps.sh

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/doc.mk
