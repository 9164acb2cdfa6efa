# the drawn array: its layout script, built into build/gds
KLAYOUT ?= klayout

layout: build/gds/dac_array.gds

build/gds/dac_array.gds: layout/dac_array.py
	@command -v $(KLAYOUT) >/dev/null || { echo "layout: $(KLAYOUT) not found; the array's GDS needs KLayout" >&2; exit 1; }
	mkdir -p build/gds
	$(KLAYOUT) -b -r layout/dac_array.py -rd out=$@

# the drawn array's picture for the datasheet
.PHONY: layout-png
layout-png: build/gds/dac_array.gds layout/plot_array.py
	@command -v $(KLAYOUT) >/dev/null || { echo "layout-png: $(KLAYOUT) not found" >&2; exit 1; }
	$(KLAYOUT) -zz -r layout/plot_array.py -rd gds=build/gds/dac_array.gds -rd png=docs/dac_array.png
