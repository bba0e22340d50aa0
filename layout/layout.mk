# ---------------------------------------------------------------------------
# layout.mk  drawn core, build/gds/lna_core.gds
# ---------------------------------------------------------------------------
PYTHON ?= python3

LAYOUT_GDS := build/gds/lna_core.gds
LAYOUT_PNG := doc/plots/lna_core_layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/lna_core.py layout/pcell.py spice/lna_core.spice
	$(PYTHON) layout/lna_core.py $@

layout-plot: $(LAYOUT_GDS)
	LNA_GDS=$(LAYOUT_GDS) LNA_PNG=$(LAYOUT_PNG) klayout -zz -r layout/plot.py
