# ---------------------------------------------------------------------------
# layout.mk  drawn core, build/gds/lna_core.gds
# ---------------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LAYOUT_GDS := build/gds/lna_core.gds
LAYOUT_PNG := doc/plots/lna_core_layout.png

.PHONY: layout layout-plot

# always redrawn: the kit's PCells are cached under build/gds/pcells, so a
# run takes seconds and never leaves a stale GDS after a patch
layout:
	$(PYTHON) layout/lna_core.py $(LAYOUT_GDS)

layout-plot: layout
	LNA_GDS=$(LAYOUT_GDS) LNA_PNG=$(LAYOUT_PNG) klayout -zz -r layout/plot.py
