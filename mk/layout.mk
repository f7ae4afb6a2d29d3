# ============================================================================
# layout.mk  drawn slicer pair and its plot
# ============================================================================
PDK_ROOT  ?= /opt/pdk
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

# ---------------------------------------------------------------- plot
# KLayout's own Python module renders the GDS; without PYTHON_EXE it is
# installed into a venv of its own.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),build/venv-layout/bin/python)

build/venv-layout/bin/python:
	python3 -m venv build/venv-layout
	build/venv-layout/bin/pip install --quiet klayout

.PHONY: plots-layout
plots-layout: build/layout/slicer_pair.gds $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/slicer_pair.gds doc/img/slicer_pair_layout.png
plots: plots-layout
