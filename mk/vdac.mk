# DRAWN TUNING DAC
.PHONY: layout-plot-vdac

layout: $(LAYOUT_BUILD)/qlc_vdac.gds

# The whole-macro benches extract this layout when they run, so the extraction step needs it too.
extract: $(LAYOUT_BUILD)/qlc_vdac.gds

$(LAYOUT_BUILD)/qlc_vdac.gds: layout/vdac.py layout/core.py netlist/qlc_vdac.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/vdac.py --netlist netlist/qlc_vdac.spice --out $@

layout-plot-vdac: $(LAYOUT_BUILD)/qlc_vdac.gds layout/vdac_plot.py
	$(PYTHON) layout/vdac_plot.py --netlist netlist/qlc_vdac.spice --out doc/layout_vdac.png
