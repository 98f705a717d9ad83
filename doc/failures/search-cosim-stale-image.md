# Search cosim decks on a stale Verilog image

After track, dac, locked and limit were added to the band search, both small d_cosim decks and the search_tran deck still drove the old port list of 21 inputs and 11 outputs. The pytest of the decks passed regardless, with code 188 and done at 4285 ns.

## Cause

The image in build/rtl had been compiled from the RTL before the new ports, yet it was newer than rtl/band_search.sv, so `make rtl` found nothing to do and every deck ran on the old logic. Once the image was rebuilt, ngspice printed `mismatched XSPICE/co-simulator input counts: 21/22` and ran on. d_cosim joins the deck's nodes to the image's inputs and outputs in the order of the module's ports, so the deck drove track from div16 and clk_div from a window bit, and busy rose at 5 ns with no decision made.

## Fix

The decks now tie track low after start and take the DAC, locked and limit outputs in the order of the module. The search_tran bench reads the `.port_info` lines of the image and stops when they differ from the ports its cosim lines drive, and it fails on a mismatch warning in its log. The pytest of the small decks fails on the same warning.
