# Transient time step of the whole-macro benches

The whole-macro benches run ngspice's transient with a largest step of 10 ps (`--tmax` of `benches/macro.py`), where the first cut used 5 ps. We compared the two on the schematic at tt, 1.8 V, 27 C, with the same header and cells, running `benches/macro.py` directly:

| Bench | Figure | 5 ps | 10 ps | Difference |
|---|---|---|---|---|
| freq | f_code0_ghz | 2.17947 | 2.17694 | -0.116% |
| freq | f_code255_ghz | 1.24180 | 1.24134 | -0.037% |
| top | i_lead_deg | 89.9565 | 89.9562 | -0.0003 deg |
| top | div_ratio | 15.9999 | 15.9998 | |
| freq | CPU time | 249 s | 160 s | |
| top | CPU time | 187 s | 128 s | |

The frequency error is the trapezoidal rule's warping, about (w h)^2/12, so it grows with frequency and always reads low. At code 0 it makes the f_code0 row pessimistic by 0.12%; at code 255 it makes f_code255 optimistic by 0.04%, which is small against the 3% margin that the tuning plan keeps. The I/Q lead does not move. The span bench divides two frequency differences taken at nearly the same frequency, so the warping cancels there.
