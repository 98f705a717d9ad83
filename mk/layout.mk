# DRAWN CORE
LAYOUT_BUILD := build/gds

.PHONY: layout layout-plot layout-balance

layout: $(LAYOUT_BUILD)/qlc_core.gds

$(LAYOUT_BUILD)/qlc_core.gds: layout/core.py netlist/qlc_core.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/core.py --netlist netlist/qlc_core.spice --out $@

layout-plot: layout/plot.py layout/core.py netlist/qlc_core.spice
	$(PYTHON) layout/plot.py --netlist netlist/qlc_core.spice --gds $(LAYOUT_BUILD)/qlc_core.gds --out doc/layout.png

layout-balance: $(LAYOUT_BUILD)/qlc_core.gds
	signoff extract signoff/qlc_core.toml
	$(PYTHON) layout/balance.py build/extracted/qlc_core.spice
