# Extracted core three times slower than its schematic

The first clean-clone run with the drawn core spent 18 CPU minutes on each chained span run, where the schematic took about 8. Magic extracts every finger of the core as its own MOSFET, so the core's 64 schematic devices became 474 BSIM4 instances: each tail unit of 0.57 um, each half of a pair and each dummy. The top bench at tt took 418 s on that netlist against 128 s on the schematic.

`make extract` now runs `signoff extract` and merges the fingers that share gate, bulk, model, length and their two diffusion nets into one device with the summed width, finger count and junction areas (`scripts/merge_fingers.py`). Every capacitor of the extraction is kept, and the whole-macro configuration simulates the merged netlist through the core's `extracted` key. On the same top bench at tt the merged netlist took 169 s and gave the same lead (90.850 against 90.850 deg).
