# drawn core: sa_latch and trim_array from the layout script, and its picture

LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/sa_latch.gds $(LAYOUT_BUILD)/trim_array.gds

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py design/sa_latch.spice design/trim_array.spice
	python3 layout/core.py --out $(LAYOUT_BUILD)

# The picture in doc/ is committed; remake it after the layout changes.
layout-png: $(LAYOUT_GDS)
	python3 layout/picture.py $(LAYOUT_GDS) doc/core_layout.png
