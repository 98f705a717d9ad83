# DRAWN VARACTOR
.PHONY: layout-plot-varactor

layout: build/gds/qlc_varactor.gds

build/gds/qlc_varactor.gds: layout/varactor.py layout/core.py netlist/qlc_varactor.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/varactor.py --netlist netlist/qlc_varactor.spice --out $@

layout-plot-varactor: layout/plot_varactor.py layout/varactor.py netlist/qlc_varactor.spice
	$(PYTHON) layout/plot_varactor.py --netlist netlist/qlc_varactor.spice --gds build/gds/qlc_varactor.gds --out doc/layout_varactor.png

# The whole-macro benches simulate Magic's extraction finger by finger, each set of identical
# fingers (same nets and the same drain and source sizes) as one instance with m and mult. The
# fingers are not merged into nf devices, which for the bank's bit 7 moved the 127 to 128 step by
# 0.25 LSB. The varactor's own configuration simulates Magic's extraction as it is.
extract: build/extracted/qlc_varactor.merged.spice

build/extracted/qlc_varactor.merged.spice: build/gds/qlc_varactor.gds scripts/merge_fingers.py
	signoff extract signoff/qlc_varactor.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/qlc_varactor.spice --identical --out $@
