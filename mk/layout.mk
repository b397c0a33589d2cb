# Layout of stillwake_gm: Magic in batch, GDS into build/layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GM_GDS := build/layout/stillwake_gm.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-png

build: layout

layout: $(GM_GDS)

# Magic leaves its console on a Tcl error and exits at the end of stdin, so the rule checks
# for the GDS rather than the exit status.
$(GM_GDS): layout/stillwake_gm.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stillwake_gm.tcl < /dev/null > build/layout/stillwake_gm.log 2>&1 \
	  || { cat build/layout/stillwake_gm.log; exit 1; }
	@test -s $@ || { cat build/layout/stillwake_gm.log; echo "magic wrote no $@"; exit 1; }

# picture for the documents; not part of CI
layout-png: $(GM_GDS)
	$(PYTHON_EXE) layout/render_png.py $(GM_GDS) $(KLAYOUT_LYP) doc/stillwake_gm_layout.png
