# the drawn blocks: each block's klayout.db script, built into build/gds
KLAYOUT ?= klayout
DRAWN = dac_array dac_switches comparator

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/sky130_layers.py
	@command -v $(KLAYOUT) >/dev/null || { echo "layout: $(KLAYOUT) not found; the drawn blocks' GDS needs KLayout" >&2; exit 1; }
	mkdir -p build/gds
	$(KLAYOUT) -b -r $< -rd out=$@

# the drawn blocks' pictures for the datasheet
.PHONY: layout-png
layout-png: $(DRAWN:%=docs/%.png)

docs/%.png: build/gds/%.gds layout/plot_layout.py
	@command -v $(KLAYOUT) >/dev/null || { echo "layout-png: $(KLAYOUT) not found" >&2; exit 1; }
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@
