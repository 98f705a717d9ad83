# Crossings

Each block's shortest bench was run at the crossing corners that the specification's ranges allow beyond the four locked corners. This file is written by `scripts/crossings_doc.py` from that run; CI does not run it.

The run of 2026-12-23 was made by `make crossings (bank varactor coupling core cmlbuf c2c div2 freq at ff_hot_lowv,ss_cold_plow,ff_cold_phigh,sf_cold_lowv,fs_cold_lowv)` (configuration `signoff/crossings/pufquadlc-crossings.toml`). The core is simulated from its extraction.

| Corner | Process, supply, temperature, passives |
|---|---|
| ff_hot_lowv | ff, 1.62 V, 105 C, res and cap low |
| ss_cold_plow | ss, 1.62 V, -40 C, res and cap low |
| ff_cold_phigh | ff, 1.98 V, -40 C, res and cap high |
| sf_cold_lowv | sf, 1.62 V, -40 C, typical passives |
| fs_cold_lowv | fs, 1.62 V, -40 C, typical passives |

## Rows at the crossings

The table is signoff's own, with each row's worst value over the five crossings.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at code 0, varactor at its high-frequency end | at least 1.9 | 2.0338 | GHz | fs_cold_lowv | 2.0338 | 2.1947 | met on the schematic |
| Frequency at code 255, varactor at its low-frequency end | at most 1.4 | 1.3254 | GHz | ss_cold_plow | 1.1434 | 1.3254 | met on the schematic |
| Stretch: coverage up to 2.00 GHz | at least 2 | 2.0338 | GHz | fs_cold_lowv | 2.0338 | 2.1947 | met on the schematic (stretch) |
| Stretch: coverage down to 1.30 GHz | at most 1.3 | 1.3254 | GHz | ss_cold_plow | 1.1434 | 1.3254 | missed on the schematic (stretch) |
| Bank step from code 63 to 64, in average steps of (C255 - C0)/255 | at least 0.9, at most 1.1 | 1.0268 | LSB | ss_cold_plow | 0.98423 | 1.0268 | met on the schematic |
| Bank step from code 127 to 128, in average steps of (C255 - C0)/255 | at least 0.9, at most 1.1 | 1.0305 | LSB | ss_cold_plow | 0.98576 | 1.0305 | met on the schematic |
| Bank step from code 63 to 64 at a 1.1 V differential peak and 1.45 GHz, from the fundamental of the tank current, in large-signal average steps | at least 0.9, at most 1.1 | 1.0403 | LSB | ss_cold_plow | 0.98918 | 1.0403 | met on the schematic |
| Bank step from code 127 to 128 in the same conditions | at least 0.9, at most 1.1 | 1.0443 | LSB | ss_cold_plow | 0.99 | 1.0443 | met on the schematic |
| Largest distance of the bank capacitance from its held value 60 ns after the code pins change from 127 to 128 or back, at a 1.1 V differential peak, with vsw from the bias block | at most 0.5 | 0.12165 | LSB | ff_cold_phigh | 0.028267 | 0.12165 | met on the schematic |
| Bank Q at code 255 from its differential admittance at 1.4 GHz | at least 150 | 129.87 |  | ff_hot_lowv | 129.87 | 173.59 | missed on the schematic |
| Highest bank node voltage against vss at code 0 with a 1.1 V differential peak tank swing at 1.9 GHz | at most 1.95 | 1.75 | V | ff_hot_lowv | 1.75 | 1.75 | met on the schematic |
| Largest drain-gate voltage of an off switch in the same run | at most 1.95 | 0.9247 | V | ff_cold_phigh | 0.67981 | 0.9247 | met on the schematic |
| Largest drain-body voltage of an off switch in the same run | at most 1.95 | 0.92471 | V | ff_cold_phigh | 0.67986 | 0.92471 | met on the schematic |
| Half-capacitance vtune above 0.1 V, at least 0.1 V plus the 0.46 V peak that a 1.1 V differential tank swing puts on each device | at least 0.56 | 0.67056 | V | ff_hot_lowv | 0.67056 | 0.83397 | met on the schematic |
| Half-capacitance vtune below vdd - 0.1 V, with the same allowance | at least 0.56 | 0.58603 | V | fs_cold_lowv | 0.58603 | 0.98606 | met on the schematic |
| Large-signal capacitance change from vtune 0.1 V to vdd - 0.1 V at a 0.8 V differential peak, in bank steps of 9.6 fF, the nominal step at tt | at least 1.5 | 2.6246 | steps | ff_hot_lowv | 2.6246 | 2.9431 | met on the schematic |
| Lead of the coupling current on the other tank's voltage at 2.05 GHz, C_h of 50 fF | at least 60 | 66.002 | deg | ff_cold_phigh | 66.002 | 72.04 | met on the schematic |
| Small-signal loop gain at code 0, vtune 0.1 V, trim 8: the core's negative conductance over the loaded tank's conductance at resonance | at least 2 | 1.7499 |  | ff_hot_lowv | 1.7499 | 2.6774 | missed on the schematic |
| Small-signal loop gain at code 255, vtune vdd - 0.1 V, trim 8: the core's negative conductance over the loaded tank's conductance at resonance | at least 2 | 1.9111 |  | ff_hot_lowv | 1.9111 | 2.6421 | missed on the schematic |
| Buffer differential output peak at 2.0 GHz from the smallest tank swing, lane load and converter attached | at least 0.3 | 0.46242 | V | ff_hot_lowv | 0.46242 | 0.62534 | met on the schematic |
| Buffer load on each tank node at 2.0 GHz | at most 30 | 22.74 | fF | ff_cold_phigh | 20.554 | 22.74 | met on the schematic |
| Buffer supply current, gate divider included | at most 1.8 | 1.5419 | mA | ff_cold_phigh | 1.4399 | 1.5419 | met on the schematic |
| Converter output swing at 2.2 GHz as a fraction of the supply, one divider stage as load | at least 0.9 | 1.0587 | x vdd | ff_cold_phigh | 1.0587 | 1.127 | met on the schematic |
| Converter output swing at 1.3 GHz as a fraction of the supply | at least 0.9 | 1.0512 | x vdd | ff_hot_lowv | 1.0512 | 1.1224 | met on the schematic |
| Converter output duty cycle at 2.2 GHz | at least 0.45, at most 0.55 | 0.51074 |  | ff_cold_phigh | 0.49699 | 0.51074 | met on the schematic |
| Converter output duty cycle at 1.3 GHz | at least 0.45, at most 0.55 | 0.48413 |  | ss_cold_plow | 0.48413 | 0.50381 | met on the schematic |
| Converter supply current at 2.2 GHz | at most 1 | 0.73781 | mA | ff_cold_phigh | 0.65676 | 0.73781 | met on the schematic |
| Input over output frequency of four stages in series at 2.3 GHz, from a supply ramp | at least 15.99, at most 16.01 | 16 |  | ff_hot_lowv | 16 | 16 | met on the schematic |
| Input over output frequency of one stage clocked at 80 MHz | at least 1.999, at most 2.001 | 2 |  | ff_hot_lowv | 2 | 2 | met on the schematic |
| Supply current of four stages in series at 2.3 GHz input | at most 1 | 0.17468 | mA | ff_cold_phigh | 0.13546 | 0.17468 | met on the schematic |

## Values per crossing

Where a bench prints a row more than once, the cell gives the least and greatest value.

| Row | ff_hot_lowv | ss_cold_plow | ff_cold_phigh | sf_cold_lowv | fs_cold_lowv |
|---|---|---|---|---|---|
| f_code0 | 2.189 | 2.095 | 2.152 | 2.195 | 2.034 |
| f_code255 | 1.325 | 1.325 | 1.143 | 1.226 | 1.228 |
| f_code0_stretch | 2.189 | 2.095 | 2.152 | 2.195 | 2.034 |
| f_code255_stretch | 1.325 | 1.325 | 1.143 | 1.226 | 1.228 |
| bank_step_63_64 | 1.013 | 1.027 | 0.9842 | 1.001 | 0.9996 |
| bank_step_127_128 | 1.016 | 1.031 | 0.9858 | 1.003 | 1.002 |
| bank_step_large_63_64 | 1.025 | 1.04 | 0.9892 | 1.009 | 1.006 |
| bank_step_large_127_128 | 1.028 | 1.044 | 0.99 | 1.012 | 1.008 |
| bank_settle | 0.03631 | 0.02827 | 0.1217 | 0.04604 | 0.09193 |
| bank_q_code255 | 129.9 | 160.1 | 173.6 | 153.6 | 142.2 |
| bank_peak_node | 1.75 | 1.75 | 1.75 | 1.75 | 1.75 |
| bank_peak_vdg | 0.807 | 0.6798 | 0.9247 | 0.7913 | 0.7582 |
| bank_peak_vdb | 0.807 | 0.6799 | 0.9247 | 0.7913 | 0.7582 |
| varactor_margin_low | 0.6706 | 0.818 | 0.7939 | 0.775 | 0.834 |
| varactor_margin_high | 0.7494 | 0.602 | 0.9861 | 0.645 | 0.586 |
| varactor_span_large | 2.625 | 2.658 | 2.943 | 2.827 | 2.725 |
| coupling_lead_2g05 | 70.75 | 72.04 | 66 | 69.36 | 69.05 |
| loop_gain_code0 | 1.75 | 2.298 | 2.677 | 2.472 | 2.376 |
| loop_gain_code255 | 1.911 | 2.642 | 2.614 | 2.56 | 2.562 |
| cmlbuf_swing | 0.4624 | 0.4669 | 0.6253 | 0.5344 | 0.5436 |
| cmlbuf_input_cap | 20.55 | 21.16 | 22.74 | 21.81 | 22.35 |
| cmlbuf_current | 1.449 | 1.44 | 1.542 | 1.46 | 1.457 |
| c2c_swing_2g2 | 1.06 | 1.127 | 1.059 | 1.114 | 1.12 |
| c2c_swing_1g3 | 1.051 | 1.122 | 1.057 | 1.111 | 1.119 |
| c2c_duty_2g2 | 0.5068 | 0.497 | 0.5107 | 0.5016 | 0.5079 |
| c2c_duty_1g3 | 0.5003 | 0.4841 | 0.5038 | 0.491 | 0.498 |
| c2c_current | 0.6964 | 0.6694 | 0.7378 | 0.6568 | 0.6744 |
| div2_ratio | 16 | 16 | 16 | 16 | 16 |
| div2_ratio_slow | 2 | 2 | 2 | 2 | 2 |
| div2_current | 0.1495 | 0.1388 | 0.1747 | 0.1355 | 0.1424 |
