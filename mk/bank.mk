# DRAWN BANK
.PHONY: layout-bank-plot

layout: build/gds/qlc_bank.gds
extract: build/extracted/qlc_bank.merged.spice

# Magic extracts each 4 um switch finger as its own MOSFET; merged, the bank's switches are one device a bit.
build/extracted/qlc_bank.merged.spice: build/gds/qlc_bank.gds scripts/merge_fingers.py
	signoff extract signoff/qlc_bank.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/qlc_bank.spice --out $@

build/gds/qlc_bank.gds: layout/bank.py layout/core.py netlist/qlc_bank.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/bank.py --netlist netlist/qlc_bank.spice --out $@

layout-bank-plot: layout/plot_bank.py build/gds/qlc_bank.gds
	$(PYTHON) layout/plot_bank.py --gds build/gds/qlc_bank.gds --out doc/layout_bank.png
