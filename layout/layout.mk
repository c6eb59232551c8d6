# ==============================================================================
# layout.mk
# Layout of the drawn cell column
# ==============================================================================

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS   := build/layout/cim_column.gds
LAYOUT_PNG   := doc/cim_column_layout.png

.PHONY: layout layout-png

all: layout

# The GDS is a build product; signoff/cim_column.toml reads it from build/.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/cim_column.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cim_column.py -rd out=$@

# The picture is committed, so it is remade only on request.
layout-png: $(LAYOUT_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd out=$(LAYOUT_PNG)
