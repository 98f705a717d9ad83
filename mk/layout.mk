# DRAWN CORE
LAYOUT_BUILD := build/gds

.PHONY: layout extract layout-plot layout-balance

layout: $(LAYOUT_BUILD)/qlc_core.gds

# The whole-macro benches simulate this netlist: Magic's extraction with each device's
# fingers merged back into one MOSFET, which runs 2.5 times faster with the same capacitors.
extract: build/extracted/qlc_core.merged.spice

build/extracted/qlc_core.merged.spice: $(LAYOUT_BUILD)/qlc_core.gds scripts/merge_fingers.py
	signoff extract signoff/qlc_core.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/qlc_core.spice --out $@

$(LAYOUT_BUILD)/qlc_core.gds: layout/core.py netlist/qlc_core.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/core.py --netlist netlist/qlc_core.spice --out $@

layout-plot: layout/plot.py layout/core.py netlist/qlc_core.spice
	$(PYTHON) layout/plot.py --netlist netlist/qlc_core.spice --gds $(LAYOUT_BUILD)/qlc_core.gds --out doc/layout.png

layout-balance: $(LAYOUT_BUILD)/qlc_core.gds
	signoff extract signoff/qlc_core.toml
	$(PYTHON) layout/balance.py build/extracted/qlc_core.spice
