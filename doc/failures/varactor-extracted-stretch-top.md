# Stretch coverage to 2.00 GHz lost with the varactor extracted

The stretch row f_code0_stretch had 2.9 MHz of margin at ss_hot with the varactor as a schematic (2.0029 GHz, freq bench at ss_hot before the layout). The first drawn varactor, with one 5.72 um finger a device, gave 1.9926 GHz there and 2.0871 GHz at tt, against 2.0982 GHz before. Its extraction adds 13.8 fF of differential capacitance at vtune 0.1 V (23.0 to 36.8 fF in the varactor bench at tt), where the schematic's four 3 fF bottom-plate estimates had stood for the section nodes' load. About a third of it was Magic's junction count. A device whose source and drain are one net gets that net's whole diffusion area on its source and its own drain area again, so each section node carried 12.7 um2 of junction against the 8.5 um2 drawn.

The devices are now drawn as fingers of at most 1.5 um whose drains are shared, which leaves 5.3 um2 of diffusion on each section node (7.9 um2 as Magic counts it). The varactor bench reads 32.7 fF at 0.1 V, and the freq bench 2.0905 GHz at tt and 1.9962 GHz at ss_hot. The stretch row still misses by 3.8 MHz at ss_hot. The remaining load is the met3 bottom plate, the section wiring and the tank strap, about 10 fF per section node and 3 fF per tank node. Meeting the row would take about 10 fF less on each tank side, nearly all of the section nodes' load apart from their bottom plates, so it is left open for the tank as a whole, where the bank's extraction will add more. The limit row f_code0 (1.9 GHz) keeps 96 MHz at ss_hot.
