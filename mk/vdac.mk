# DRAWN TUNING DAC
.PHONY: layout-plot-vdac

layout: $(LAYOUT_BUILD)/qlc_vdac.gds

# The whole-macro benches simulate the extraction with the drivers' fingers merged, which runs the
# DAC bench in two thirds of the time, with the same capacitors.
extract: build/extracted/qlc_vdac.merged.spice

build/extracted/qlc_vdac.merged.spice: $(LAYOUT_BUILD)/qlc_vdac.gds scripts/merge_fingers.py
	signoff extract signoff/qlc_vdac.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/qlc_vdac.spice --out $@

$(LAYOUT_BUILD)/qlc_vdac.gds: layout/vdac.py layout/core.py netlist/qlc_vdac.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/vdac.py --netlist netlist/qlc_vdac.spice --out $@

layout-plot-vdac: layout/vdac_plot.py layout/vdac.py netlist/qlc_vdac.spice
	$(PYTHON) layout/vdac_plot.py --netlist netlist/qlc_vdac.spice --gds $(LAYOUT_BUILD)/qlc_vdac.gds --out doc/layout_vdac.png
