# ---------------------------------------------------------------
# layout.mk  build rules for the drawn REMXO cells
# ---------------------------------------------------------------

LAYOUT_CELLS  := remxo_core_fet remxo_mirror remxo_ladder
LAYOUT_BUILD  := build/gds
LAYOUT_SCRIPT := layout/remxo_layout.py
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_PNG    := $(LAYOUT_CELLS:%=doc/img/%.png)
KLAYOUT       ?= klayout
KLAYOUT_RUN   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
                 $(KLAYOUT) -zz -r $(LAYOUT_SCRIPT)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# One KLayout run draws all three cells, so the kit's PCells are
# generated one at a time even under make -j.
$(LAYOUT_GDS) &: $(LAYOUT_SCRIPT) $(LAYOUT_CELLS:%=ip/%.sp)
	@mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT_RUN) -rd out=$(LAYOUT_BUILD)

# The committed doc/img/remxo_*.png are generated here from the GDS by
# KLayout's LayoutView (remxo_layout.py, picture).
layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG) &: $(LAYOUT_GDS)
	@mkdir -p doc/img
	$(KLAYOUT_RUN) -rd gds=$(LAYOUT_BUILD) -rd png=doc/img
