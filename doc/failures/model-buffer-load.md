# Model frequency high by the buffers and wires

The first model run at tt read 2.1394 GHz at code 0 against 2.1054 GHz on transistors (+1.6%), 1.5160 against 1.5020 GHz at code 127 and 1.2379 against 1.2293 GHz at code 255. The large-signal bank capacitance at code 0 was within 2 fF of the AC value, and the tank's harmonics were under 0.7% of the fundamental, so neither explained the 40 fF that the model was missing.

The core testbench placed its current sensors between the core and the tank side, and the buffers and the 40 fF wire estimates sat on the tank side of the sensors, so their capacitance (about 31 fF differential) was in no block. They now hang on the core side, and the core's admittance is that of the core, its buffer and the wires. The same run then read +0.32%, +0.28% and +0.25%.
