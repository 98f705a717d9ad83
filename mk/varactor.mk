# DRAWN VARACTOR
.PHONY: layout-plot-varactor

layout: build/gds/qlc_varactor.gds

build/gds/qlc_varactor.gds: layout/varactor.py layout/core.py netlist/qlc_varactor.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/varactor.py --netlist netlist/qlc_varactor.spice --out $@

layout-plot-varactor: layout/plot_varactor.py layout/varactor.py netlist/qlc_varactor.spice
	$(PYTHON) layout/plot_varactor.py --netlist netlist/qlc_varactor.spice --gds build/gds/qlc_varactor.gds --out doc/layout_varactor.png

# The whole-macro benches extract the varactor from this GDS.
extract: build/gds/qlc_varactor.gds
