# BAND SEARCH LOGIC
LOGIC_BUILD := build/rtl
LOGIC_RTL := rtl/band_search.sv
LOGIC_BENCH := tests/logic/band_search_tb.sv
LOGIC_TABLE := tests/cases/tank_table.txt

.PHONY: rtl logic-test

rtl: $(LOGIC_BUILD)/band_search.vvp

# d_cosim loads this image, so band_search must be its only root.
$(LOGIC_BUILD)/band_search.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s band_search -o $@ $(LOGIC_RTL)

$(LOGIC_BUILD)/band_search_tb.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(@D)
	iverilog -g2012 -s band_search_tb -o $@ $(LOGIC_RTL) $(LOGIC_BENCH)

# The testbench always finishes with its summary, so the verdict is its failure count.
logic-test: $(LOGIC_BUILD)/band_search_tb.vvp $(LOGIC_BUILD)/band_search.vvp
	vvp -n $(LOGIC_BUILD)/band_search_tb.vvp +table=$(LOGIC_TABLE) > $(LOGIC_BUILD)/band_search_tb.log; \
	status=$$?; cat $(LOGIC_BUILD)/band_search_tb.log; test $$status -eq 0 || exit $$status; \
	grep -qx "failures = 0" $(LOGIC_BUILD)/band_search_tb.log && grep -qx "unknown_outputs = 0" $(LOGIC_BUILD)/band_search_tb.log
	ngspice -b tests/cases/cosim_band_search.sp > $(LOGIC_BUILD)/cosim_band_search.log 2>&1; \
	status=$$?; grep " = " $(LOGIC_BUILD)/cosim_band_search.log; exit $$status
