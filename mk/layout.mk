# ============================================================================
# layout.mk  drawn slicer pair and its plot
# ============================================================================
MAGIC     ?= magic
MAGIC_RC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/slicer_pair.gds

build/layout/slicer_pair.gds: layout/slicer_pair.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/slicer_pair.tcl build/layout > build/layout/magic.log 2>&1 \
	    || (tail -20 build/layout/magic.log; exit 1)
	@grep -q "clashes 0" build/layout/magic.log || (grep clash build/layout/magic.log; exit 1)
	@test -s $@
