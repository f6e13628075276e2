# -----------------------------------------------------------------------------
# Makefile.inc  VCO pair core layout from its Magic script
# -----------------------------------------------------------------------------

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/noriq_vcopair.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

# Magic falls back to its prompt after a script error, so its input is closed.
# It exits 0 either way, and the script deletes the old GDS first, so the new
# GDS itself is the test.
$(LAYOUT_GDS): layout/noriq_vcopair.tcl layout/Makefile.inc
	@mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/noriq_vcopair.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $@ || { cat $(LAYOUT_BUILD)/magic.log; echo "$@ not written" >&2; exit 1; }
	@grep 'noriq_vcopair:' $(LAYOUT_BUILD)/magic.log

# The README's picture of the core, committed; remade by hand after a layout
# change, because CI has no reason to redraw it.
PYTHON_EXE ?= python3

.PHONY: layout-png

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_GDS) doc/vcopair_layout.png
