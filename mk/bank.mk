# DRAWN BANK
.PHONY: layout-bank-plot

layout: build/gds/qlc_bank.gds
extract: build/extracted/qlc_bank.merged.spice

# Magic extracts each 4 um switch finger as its own MOSFET, which makes whole-macro transients four
# times slower. The fingers are merged back into devices of 24 fingers, the schematic's 96 um switch:
# one device of all 384 fingers of bit 7 gave a 127 to 128 step 0.25 LSB above the finger-by-finger
# netlist, while 24-finger devices agree with it within 0.002 LSB. Equal 24-finger devices of a bit
# are one instance with m and mult, which ngspice evaluates once.
build/extracted/qlc_bank.merged.spice: build/gds/qlc_bank.gds scripts/merge_fingers.py
	signoff extract signoff/qlc_bank.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/qlc_bank.spice --fingers 24 --out $@

build/gds/qlc_bank.gds: layout/bank.py layout/core.py netlist/qlc_bank.spice | pydeps
	@mkdir -p $(@D)
	$(PYTHON) layout/bank.py --netlist netlist/qlc_bank.spice --out $@

# The plot script draws the GDS again from the netlist, to know each unit's bit.
layout-bank-plot: layout/plot_bank.py layout/bank.py netlist/qlc_bank.spice
	$(PYTHON) layout/plot_bank.py --netlist netlist/qlc_bank.spice --gds build/gds/qlc_bank.gds --out doc/layout_bank.png
