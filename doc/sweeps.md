# Sweeps

The coupling capacitor C_h sets the lead of the injected current on the other tank's voltage, and the coil Q sets the tank's parallel resistance and with it the amplitude, the start-up margin and the phase noise. We sweep both on the whole macro at code 127, vtune at vdd/2 and trim 8, at tt and at ss_hot, the worst corner of the amplitude and loop-gain rows.

Each point is a copy of the netlists with one edit, written by `scripts/sweep_netlists.py` into build/sweeps/netlists, and is run through `signoff/sweeps/pufquadlc-sweeps.toml`, which CI does not run. This file is written by `scripts/sweeps_doc.py` from the run folders under build/sweeps.

- C_h is the square cap_mim_m3_1 plate of each coupling stage, 3 um (20.3 fF), 4 um (35 fF), 5 um (53.8 fF), 6 um (76.6 fF), 7 um (103.3 fF), from the kit's 2.00 fF/um2 and 0.19 fF/um at tt. The design uses 5 um.
- The coil's series and parallel loss resistors are scaled together by Q/12, so the Q stays as flat over the band as the design's 12.

The frequency, the I/Q lead and the amplitude are transistor figures from one transient of 220 ns per point (benches/macro.py point). The core is its schematic in these runs, because C_h is a device of the drawn core, so the core's extracted wiring is absent and the frequencies read higher than the signed-off ones at the same code. The trim stays at 8 for every point, whereas the amplitude rows are judged at the trim that the amplitude procedure chooses per process (15 at ss), so an amplitude here shows the sensitivity and is not held to the 0.55 to 1.1 V window. Phase noise is the model's Leeson-type estimate, not a simulation of noise in the oscillator. It is taken at 1 MHz from 1.90 GHz, at the code nearest 1.90 GHz with vtune at vdd/2 and at the same trim 8 (benches/model.py --estimate-only), so a point where it fails is one where the model finds no oscillation at that code, not at code 127.

The runs were read on 2026-12-23.

## Coupling capacitance

Made by `make sweep-ch` at commit 43fc19e, which runs `signoff sim signoff/sweeps/pufquadlc-sweeps.toml point model -D point=POINT --corner tt,ss_hot -j 2 --out build/sweeps/ch/POINT` for each point.

| Point | C_h (fF) | Corner | f (GHz) | I leads Q (deg) | Amplitude (V) | PN at 1 MHz (dBc/Hz), model |
|---|---|---|---|---|---|---|
| ch_w3 | 20.3 | tt | 1.5297 | 92.11 | 0.671 | -117.0 |
| ch_w3 | 20.3 | ss_hot | 1.4258 | 83.88 | 0.539 | -115.5 |
| ch_w4 | 35 | tt | 1.5273 | 90.23 | 0.682 | -117.2 |
| ch_w4 | 35 | ss_hot | 1.4233 | 88.93 | 0.547 | -115.5 |
| ch_w5 | 53.8 | tt | 1.5241 | 90.02 | 0.691 | -117.3 |
| ch_w5 | 53.8 | ss_hot | 1.4202 | 89.98 | 0.552 | -115.4 |
| ch_w6 | 76.6 | tt | 1.5202 | 90.01 | 0.693 | -117.0 |
| ch_w6 | 76.6 | ss_hot | 1.4166 | 90.06 | 0.549 | -114.9 |
| ch_w7 | 103.3 | tt | 1.5160 | 90.01 | 0.684 | -116.6 |
| ch_w7 | 103.3 | ss_hot | 1.4130 | 90.06 | 0.536 | -114.2 |

- At tt, as C_h goes from 20.3 to 103.3 fF, the frequency goes from 1.5297 to 1.5160 GHz, the phase by which I leads Q from 92.11 to 90.01 deg and the amplitude from 0.671 to 0.684 V.
- At ss_hot, as C_h goes from 20.3 to 103.3 fF, the frequency goes from 1.4258 to 1.4130 GHz, the phase by which I leads Q from 83.88 to 90.06 deg and the amplitude from 0.539 to 0.536 V.

## Coil Q

Made by `make sweep-q` at commit 43fc19e, which runs `signoff sim signoff/sweeps/pufquadlc-sweeps.toml point model -D point=POINT --corner tt,ss_hot -j 2 --out build/sweeps/q/POINT` for each point.

| Point | Q | Corner | f (GHz) | I leads Q (deg) | Amplitude (V) | PN at 1 MHz (dBc/Hz), model |
|---|---|---|---|---|---|---|
| q8 | 8 | tt | 1.5175 | 90.03 | 0.416 | failed: model: the core does not overcome the tank's loss, so the tank does not start |
| q8 | 8 | ss_hot | 1.4140 | 90.31 | 0.292 | failed: model: the core does not overcome the tank's loss, so the tank does not start |
| q10 | 10 | tt | 1.5215 | 90.02 | 0.560 | -115.3 |
| q10 | 10 | ss_hot | 1.4178 | 90.26 | 0.433 | failed: model: the core does not overcome the tank's loss, so the tank does not start |
| q12 | 12 | tt | 1.5241 | 90.02 | 0.691 | -117.3 |
| q12 | 12 | ss_hot | 1.4202 | 89.98 | 0.552 | -115.4 |
| q14 | 14 | tt | 1.5257 | 90.02 | 0.813 | -118.4 |
| q14 | 14 | ss_hot | 1.4215 | 90.01 | 0.657 | -116.7 |
| q16 | 16 | tt | 1.5263 | 90.03 | 0.920 | -119.4 |
| q16 | 16 | ss_hot | 1.4221 | 90.07 | 0.749 | -117.6 |

- At tt, as Q goes from 8 to 16, the frequency goes from 1.5175 to 1.5263 GHz, the phase by which I leads Q from 90.03 to 90.03 deg and the amplitude from 0.416 to 0.920 V.
- At ss_hot, as Q goes from 8 to 16, the frequency goes from 1.4140 to 1.4221 GHz, the phase by which I leads Q from 90.31 to 90.07 deg and the amplitude from 0.292 to 0.749 V.

The following runs failed, and their figures are missing from the table:

- q8 at tt: failed: model: the core does not overcome the tank's loss, so the tank does not start
- q8 at ss_hot: failed: model: the core does not overcome the tank's loss, so the tank does not start
- q10 at ss_hot: failed: model: the core does not overcome the tank's loss, so the tank does not start
