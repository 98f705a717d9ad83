# DRAWN CORE
LAYOUT_BUILD := build/gds

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/qlc_core.gds

$(LAYOUT_BUILD)/qlc_core.gds: layout/core.py netlist/qlc_core.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/core.py --netlist netlist/qlc_core.spice --out $@

layout-plot: layout/plot.py layout/core.py netlist/qlc_core.spice
	$(PYTHON) layout/plot.py --netlist netlist/qlc_core.spice --gds $(LAYOUT_BUILD)/qlc_core.gds --out doc/layout.png
