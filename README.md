# pufquadlc

pufquadlc is a quadrature LC oscillator hard macro on SKY130 for the half-rate clocks of an optical-link CDR lane. Two identical LC tanks, I and Q, are locked in quadrature by high-pass V/I coupling: in each tank a common-source pair, driven from the other tank through a series cap_mim_m3_1 and a poly resistor, injects a current that leads by about 60 to 80 degrees, so it adds nearly in phase with the cross-coupled pair's current. Each tank is a 4.5 nH coil tuned by an 8-bit binary MIM bank and an inversion-mode varactor, and its amplitude is set by a 4-bit tail trim. CML buffers drive both phases out, and a CML-to-CMOS converter and a divide-by-16 chain serve the lane's frequency counter. Band-search logic in SystemVerilog finds the bank code against the 50 MHz reference.

The core (both sections with their coupling stages and tail mirrors), the bank, the varactor and the tuning DAC are drawn by short gdstk scripts, each with a sign-off configuration of its own (DRC, LVS, extraction and one row on the block alone), and every whole-macro and block bench simulates their extractions. The coils, bias, buffers, converters and dividers are schematics with estimated wire loads, and the top level keeps its estimates of the wiring between blocks. In the clean-clone run of 30803d1, with the tank drawn, the macro covers 1.945 to 1.328 GHz at its worst corners (2.4% and 5.1% beyond the 1.90 to 1.40 GHz band), keeps its amplitude between 0.623 and 1.072 V at codes 0, 63, 127, 192 and 255 at every corner with one trim per process, and starts in quadrature within 167 ns; with only the core drawn it covered 2.003 to 1.330 GHz (run of 90e8d58). A Python model, whose parameters come from block benches at the same corner, agrees with the transistors on frequency and estimates the phase noise. The band search makes its first two decisions correctly on transistors at tt, and on the model's tuning tables it ends within one code of its target in under 4,200 reference cycles; the logic passes its own testbench and the stock OpenROAD flow. The macro also has a frequency-locked loop mode, in which the on-chip 8-bit DAC tunes the varactors and the logic locks the divided clock to its target. The loop gain at ss_hot, code 255 (1.88 against 2, run of 30803d1), and the bank Q at code 255 (79.9 against 150, same run) are out of reach after three recorded attempts each and stay printed as unmet, as the pending list says. The datasheet is `doc/datasheet.md`.

## Block diagram

```
   vtune  fll dac[7:0]
     |     |    |
   vdac: mode switch (fll low) or R-2R DAC (fll high) --> varactors I and Q
     |
     |    code[7:0]                     trim[3:0]   en   iref
     |       |                              |        |     |
   coil_i -- tank I (bank, varactor) == core section I <- bias
     |         ^ high-pass coupling both ways          v
   coil_q -- tank Q (bank, varactor) == core section Q <- bias
     |                                  |
   cmlbuf_i -> out_ip, out_in         cmlbuf_q -> out_qp, out_qn
     |                                  |
   c2c_i -> div2 (dummy)              c2c_q -> div2 x4 -> div2, div4, div8, div16
                                                      |
                                  band_search (RTL) <-+- ref 50 MHz
                                   code[7:0], dac[7:0], locked, limit
```

| Block | Netlist | Contents |
|---|---|---|
| qlc_core | `netlist/qlc_core.spice`, drawn by `layout/core.py` | both sections: PMOS pair, AC-coupled NMOS pair, trimmed tail with legs on code6 and code7, coupling pair with C_h and R_b |
| qlc_bank | `netlist/qlc_bank.spice`, written by `scripts/bank_netlist.py`, drawn by `layout/bank.py` | 8 bits of 3.4 um unit MIMs (about 26 fF) with nfet switches, off-state bias through nfet pass devices from vsw |
| qlc_varactor | `netlist/qlc_varactor.spice`, drawn by `layout/varactor.py` | two inversion-mode sections a side (nfet_01v8 beside nfet_01v8_lvt), channels at vss and vdd/3, behind coupling MIMs |
| qlc_vdac | `netlist/qlc_vdac.spice`, drawn by `layout/vdac.py` | 8-bit DAC of res_high_po unit legs and an R-2R ladder with rail switches, RC filter, low-threshold mode switch from the vtune pin |
| qlc_coil | `netlist/qlc_coil.spice` | 4.5 nH, Q of 12, lumped |
| qlc_bias | `netlist/qlc_bias.spice` | reference mirror, enable, replica biases, vsw follower rail and the vdd/3 vvar divider |
| qlc_cmlbuf | `netlist/qlc_cmlbuf.spice` | AC-coupled NMOS pair with poly loads |
| qlc_c2c | `netlist/qlc_c2c.spice` | NMOS pair, PMOS mirror load, inverters |
| qlc_div2 | `netlist/qlc_div2.spice` | TSPC divide-by-2 |
| pufquadlc | `netlist/pufquadlc.spice` | top level with estimated wire loads |
| band_search | `rtl/band_search.sv` | counts both div16 edges, binary search on the code, then with track high a DAC search and tracking |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA, sunk by the macro |
| en | input | high to run |
| vtune | input | 0.1 V to vdd - 0.1 V, higher is lower frequency; reaches the varactors while fll is low |
| fll | input | high selects the on-chip tuning DAC in place of vtune |
| dac0 .. dac7 | input | tuning DAC code while fll is high, 255 is the lowest frequency |
| code0 .. code7 | input | bank code, 255 is the lowest frequency; code6 and code7 also switch two tail legs |
| trim0 .. trim3 | input | tail current trim in 6% steps, chosen per process at 1.8 V and 27 C |
| out_ip, out_in, out_qp, out_qn | output | buffered I and Q, CML |
| div2, div4, div8, div16 | output | CMOS divided clocks of Q |

The band search takes clk_ref, rst_n, start, track, clk_div, window_log2[3:0] and target[12:0] (the expected count of both edges of div16 over 2^window_log2 reference cycles) and gives code[7:0], dac[7:0], busy, done, error, locked and limit. With track low it searches the bank code only and holds dac at 128. start must not be raised before en, and the first window waits 20 reference cycles for the oscillator to start. Every flop has an asynchronous reset. In an RTL or d_cosim simulation, rst_n must fall after time 0, because a level held low from time 0 gives the simulator no reset edge, and the falling-edge counter then stays unknown until div16 falls during reset.

## Results

<!-- results: generated by scripts/readme_table.py, do not edit by hand -->
Every figure below comes from the clean-clone run of .ci/run on commit 74bcdef on 2026-12-24 (signoff run signoff/pufquadlc.toml, SIGNOFF OPEN in 2762 s; .ci/run 49 minutes on 8 cores). Each row gives its worst value and the corner where it fell (Where), and From says what was simulated: the whole macro or the core with its tank, with the core, bank, varactor and DAC extracted and the coils, bias, buffers, converters and dividers on their schematics with estimated wire loads; a drawn block's extraction alone; a block's own schematic; the Python model; or the logic. signoff labels each transistor row 'on the schematic' because some blocks stay schematics. The column Core extracted gives the worst value and its corner from the clean-clone run of 90e8d58, in which only the core was drawn and trim 8 carried 58 units (doc/results-core-extracted.md). The drawn qlc_core measures 33,320 um2 and adds 1,940 fF of wiring capacitance (qlc_core.wiring_fF, all nets). The drawn qlc_bank measures 51,954 um2 and adds 3,066 fF of wiring capacitance (qlc_bank.wiring_fF, all nets). The drawn qlc_varactor measures 3,486 um2 and adds 133 fF of wiring capacitance (qlc_varactor.wiring_fF, all nets). The drawn qlc_vdac measures 43,126 um2 and adds 1,411 fF of wiring capacitance (qlc_vdac.wiring_fF, all nets).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From | Core extracted |
|---|---|---|---|---|---|---|---|---|---|
| Frequency at code 0, varactor at its high-frequency end | at least 1.9 | 1.9449 | GHz | ss_hot | 1.9449 | 2.1058 | met on the schematic | extracted core and tank | 2.0029 (ss_hot) |
| Frequency at code 255, varactor at its low-frequency end | at most 1.4 | 1.3282 | GHz | ff_cold | 1.14 | 1.3282 | met on the schematic | extracted core and tank | 1.3296 (ff_cold) |
| Stretch: coverage up to 2.00 GHz | at least 2 | 1.9449 | GHz | ss_hot | 1.9449 | 2.1058 | missed on the schematic (stretch) | extracted core and tank | 2.0029 (ss_hot) |
| Stretch: coverage down to 1.30 GHz | at most 1.3 | 1.3282 | GHz | ff_cold | 1.14 | 1.3282 | missed on the schematic (stretch) | extracted core and tank | 1.3296 (ff_cold) |
| Varactor span in bank steps at codes 0, 127 and 255 | at least 1.5 | 1.8907 | steps | ss_cold | 1.8907 | 6.2144 | met on the schematic | extracted core and tank | 2.1526 (ss_cold) |
| Enable to 90% of the final tank amplitude | at most 300 | 166.73 | ns | ss_hot | 86.667 | 166.73 | met on the schematic | extracted core and tank | 171.13 (ss_hot) |
| Phase by which I leads Q after start-up, from noise and from a reversed kick | at least 60, at most 120 | 90.521 | deg | ff_cold | 89.889 | 90.521 | met on the schematic | extracted core and tank | 90.84 (ff_cold) |
| Differential tank amplitude at codes 0, 127 and 255, trim chosen per process at 1.8 V and 27 C | at least 0.55, at most 1.1 | 1.0721 | V | ff_cold | 0.62331 | 1.0721 | met on the schematic | extracted core and tank | 0.62963 (ss_hot) |
| Sigma of the I/Q phase error at 1.65 GHz, untrimmed | at most 3 | 0.7355 | deg | tt, sigma of 30 samples | 0.7355 | 0.7355 | met on the schematic | extracted core and tank | 0.71667 (tt, sigma of 30 samples) |
| Phase noise at 1 MHz from 1.90 GHz after trim, model estimate | at most -112 | -116.64 | dBc/Hz | ss_hot | -118.29 | -116.64 | met on the schematic | model | -116.47 (ss_hot) |
| Stretch: phase noise at 1 MHz from 1.90 GHz | at most -116 | -116.64 | dBc/Hz | ss_hot | -118.29 | -116.64 | met on the schematic (stretch) | model | -116.47 (ss_hot) |
| Model against transistors on frequency at codes 0, 127 and 255 | at most 2 | 0.37572 | % | ff_cold | 0.13573 | 0.37572 | met on the schematic | model | 0.39009 (ff_cold) |
| Power at code 127 with the divider running | at most 42 | 13.877 | mW | tt | 13.877 | 13.877 | met on the schematic | extracted core and tank | 13.167 (tt) |
| Band search with 512-cycle windows, distance from the code nearest each of 64 targets, on the model | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic | model | 1 (tt) |
| Band search with 512-cycle windows, reference cycles to the end, on the model | at most 4200 | 4180 | cycles | ss_cold | 4177 | 4180 | met on the schematic | model | 4180 (ss_cold) |
| First two decisions with a 16-cycle window, on transistors | at least 2 | 2 | decisions | tt | 2 | 2 | met on the schematic | extracted core and tank | 2 (tt) |
| Whole macro: phase by which the buffered I leads Q | at least 80, at most 100 | 90.364 | deg | tt | 90.364 | 90.364 | met on the schematic | extracted core and tank | 90.757 (tt) |
| Whole macro: ratio of the Q frequency to div16 | at least 15.99, at most 16.01 | 16 |  | tt | 16 | 16 | met on the schematic | extracted core and tank | 16 (tt) |
| Whole macro at every corner: phase by which the buffered I leads Q | at least 80, at most 100 | 90.495 | deg | ff_cold | 89.882 | 90.495 | met on the schematic | extracted core and tank | 90.796 (ff_cold) |
| Whole macro at every corner: ratio of the Q frequency to div16 | at least 15.99, at most 16.01 | 16 |  | ff_cold | 16 | 16 | met on the schematic | extracted core and tank | 16 (tt) |
| Self-checking bench of the band search around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | RTL in Icarus | 0 (tt) |
| Reset test in Icarus, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | RTL in Icarus | 0 (tt) |
| Routing and DRC violations of the band search in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | OpenROAD flow | 0 (tt) |
| Setup and hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1068 | ns | tt | 0.1068 | 0.1068 | met | OpenROAD flow | 0.1068 (tt) |
| Bank step from code 63 to 64, in average steps of (C255 - C0)/255 | at least 0.9, at most 1.1 | 0.99106 | LSB | ff_cold | 0.99106 | 1.0046 | met on the schematic | extracted block | 1.02 (ff_cold) |
| Bank step from code 127 to 128, in average steps of (C255 - C0)/255 | at least 0.9, at most 1.1 | 0.98534 | LSB | ff_cold | 0.98534 | 1.0055 | met on the schematic | extracted block | 1.0227 (ff_cold) |
| Bank step from code 63 to 64 at a 1.1 V differential peak and 1.45 GHz, from the fundamental of the tank current, in large-signal average steps | at least 0.9, at most 1.1 | 1.0091 | LSB | ss_hot | 1.0008 | 1.0091 | met on the schematic | extracted block | 1.0333 (ff_cold) |
| Bank step from code 127 to 128 in the same conditions | at least 0.9, at most 1.1 | 1.0091 | LSB | ss_hot | 0.99543 | 1.0091 | met on the schematic | extracted block | 1.0371 (ff_cold) |
| Largest distance of the bank capacitance from its held value 60 ns after the code pins change from 127 to 128 or back, at a 1.1 V differential peak, with vsw from the bias block | at most 0.5 | 0.22834 | LSB | ss_hot | 0.011484 | 0.22834 | met on the schematic | extracted block | 0.29961 (ss_hot) |
| Bank Q at code 255 from its differential admittance at 1.4 GHz | at least 150 | 79.888 |  | ss_hot | 79.888 | 247.38 | missed on the schematic | extracted block | 77.463 (ss_hot) |
| Highest bank node voltage against vss at code 0 with a 1.1 V differential peak tank swing at 1.9 GHz | at most 1.95 | 1.75 | V | tt | 1.75 | 1.75 | met on the schematic | extracted block | 1.75 (tt) |
| Largest drain-gate voltage of an off switch in the same run | at most 1.95 | 0.85511 | V | ss_hot | 0.7619 | 0.85511 | met on the schematic | extracted block | 0.86465 (ss_hot) |
| Largest drain-body voltage of an off switch in the same run | at most 1.95 | 0.85132 | V | ss_hot | 0.76072 | 0.85132 | met on the schematic | extracted block | 0.86468 (ss_hot) |
| Half-capacitance vtune above 0.1 V, at least 0.1 V plus the 0.46 V peak that a 1.1 V differential tank swing puts on each device | at least 0.56 | 0.66931 | V | ss_hot | 0.66931 | 0.80751 | met | extracted block | 0.6621 (ss_hot) |
| Half-capacitance vtune below vdd - 0.1 V, with the same allowance | at least 0.56 | 0.67438 | V | ss_cold | 0.67438 | 0.97249 | met | extracted block | 0.68874 (ss_cold) |
| Large-signal capacitance change from vtune 0.1 V to vdd - 0.1 V at a 0.8 V differential peak, in bank steps of 9.6 fF, the nominal step at tt | at least 1.5 | 3.2531 | steps | ss_hot | 3.2531 | 3.5242 | met | extracted block | 3.3857 (ss_hot) |
| Lead of the coupling current on the other tank's voltage at 2.05 GHz, C_h of 50 fF | at least 60 | 61.307 | deg | ss_hot | 61.307 | 73.617 | met on the schematic | schematic | 61.307 (ss_hot) |
| Small-signal loop gain at code 0, vtune 0.1 V, trim 8: the core's negative conductance over the loaded tank's conductance at resonance | at least 2 | 2.1698 |  | ss_hot | 2.1698 | 3.0924 | met on the schematic | extracted core and tank | 1.8192 (ss_hot) |
| Small-signal loop gain at code 255, vtune vdd - 0.1 V, trim 8: the core's negative conductance over the loaded tank's conductance at resonance | at least 2 | 1.8788 |  | ss_hot | 1.8788 | 3.3088 | missed on the schematic | extracted core and tank | 1.7283 (ss_hot) |
| Buffer differential output peak at 2.0 GHz from the smallest tank swing, lane load and converter attached | at least 0.3 | 0.49303 | V | ff_cold | 0.49303 | 0.59176 | met on the schematic | schematic | 0.49303 (ff_cold) |
| Buffer load on each tank node at 2.0 GHz | at most 30 | 23.058 | fF | ss_cold | 20.854 | 23.058 | met on the schematic | schematic | 23.058 (ss_cold) |
| Buffer supply current, gate divider included | at most 1.8 | 1.5499 | mA | ff_cold | 1.3646 | 1.5499 | met on the schematic | schematic | 1.5499 (ff_cold) |
| Converter output swing at 2.2 GHz as a fraction of the supply, one divider stage as load | at least 0.9 | 1.0566 | x vdd | ff_cold | 1.0566 | 1.1347 | met on the schematic | schematic | 1.0566 (ff_cold) |
| Converter output swing at 1.3 GHz as a fraction of the supply | at least 0.9 | 1.0512 | x vdd | ff_cold | 1.0512 | 1.1331 | met on the schematic | schematic | 1.0512 (ff_cold) |
| Converter output duty cycle at 2.2 GHz | at least 0.45, at most 0.55 | 0.5162 |  | ss_hot | 0.5054 | 0.5162 | met on the schematic | schematic | 0.5162 (ss_hot) |
| Converter output duty cycle at 1.3 GHz | at least 0.45, at most 0.55 | 0.50799 |  | ss_hot | 0.49892 | 0.50799 | met on the schematic | schematic | 0.50799 (ss_hot) |
| Converter supply current at 2.2 GHz | at most 1 | 0.74618 | mA | ff_cold | 0.65323 | 0.74618 | met on the schematic | schematic | 0.74618 (ff_cold) |
| Input over output frequency of four stages in series at 2.3 GHz, from a supply ramp | at least 15.99, at most 16.01 | 16 |  | tt | 16 | 16 | met on the schematic | schematic | 16 (tt) |
| Input over output frequency of one stage clocked at 80 MHz | at least 1.999, at most 2.001 | 2 |  | tt | 2 | 2 | met on the schematic | schematic | 2 (tt) |
| Supply current of four stages in series at 2.3 GHz input | at most 1 | 0.17461 | mA | ff_cold | 0.13888 | 0.17461 | met on the schematic | schematic | 0.17461 (ff_cold) |
| Tuning DAC: most negative DNL over the 256 DC levels with fll high, in endpoint LSB, both tanks' varactors as load | at least -0.5 | -0.056361 | LSB | ss_cold | -0.056361 | -0.046645 | met on the schematic | extracted block | -0.056315 (ss_cold) |
| Tuning DAC: sigma of the most negative DNL over 30 mismatch samples | at most 0.15 | 0.049306 | LSB | tt, sigma of 30 samples | 0.049306 | 0.049306 | met on the schematic | extracted block | 0.038649 (tt, sigma of 30 samples) |
| Tuning DAC: largest INL from the endpoint line | at most 2 | 0.21197 | LSB | ss_cold | 0.075959 | 0.21197 | met on the schematic | extracted block | 0.21239 (ss_cold) |
| Tuning DAC: distance of vtune_int from its final level 320 ns after the code steps 0 to 255 and back | at most 0.5 | 0.0053752 | LSB | ss_hot | 0.00025859 | 0.0053752 | met on the schematic | extracted block | 0.003478 (ss_hot) |
| Tuning DAC: supply current with fll high at the worst of the 256 codes | at most 100 | 79.585 | uA | ff_cold | 46.716 | 79.585 | met on the schematic | extracted block | 79.585 (ff_cold) |
| Tuning DAC: supply current with fll low, the ladder floating | at most 1 | 0.044215 | uA | ss_hot | 2.4719e-05 | 0.044215 | met on the schematic | extracted block | 0.044162 (ss_hot) |
| Tuning DAC: largest resistance of the mode switch with fll low, vtune from 0.1 V to vdd - 0.1 V | at most 5 | 1.2609 | kohm | ss_cold | 0.23491 | 1.2609 | met on the schematic | extracted block | 1.2609 (ss_cold) |
| Worst distance of the locked frequency from the target, on the model's bank and DAC table, for 64 targets over 1.40 to 1.90 GHz and targets at the 127/128 carry and at the ends of a code's fine range | at most 200 | 57.167 | ppm | tt | 53.743 | 57.167 | met on the schematic | model | 58.971 (ss_hot) |
| Longest time from start to locked for the same targets, in 50 MHz reference cycles | at most 100000 | 74149 | cycles | tt | 74149 | 74149 | met on the schematic | model | 74157 (ss_cold) |
| Bank codes at which some count of the 2^12-cycle window inside the code's fine range has no DAC code within one count of it | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic | model | 0 (tt) |
| Least margin to a DAC end of the DAC code that holds each in-band target at the same bank code after a lock at the other temperature, in either direction, over every bank code on which the acquisition can end (DAC code between the guards, or the code of the search rules) | at least 0 | 32.839 | LSB | ss_hot | 32.839 | 32.839 | met on the schematic | model | 4.116 (ss_hot) |
| Estimate of the DAC's phase noise at 1 MHz from 1.90 GHz, Kv^2 Sv / (2 fm^2), from .noise of qlc_vdac into both tanks' varactors and the model's tuning slope, the steepest over the bank codes on which a lock at 1.90 GHz can end | at most -126 | -135.86 | dBc/Hz | ss_hot | -139.57 | -135.86 | met on the schematic | model | -135.47 (ss_hot) |
| Whole macro with fll high at code 90 and trim 8: worst distance of the frequency steps from DAC 128 to 64 and to 192 from the model's steps, each taken 320 ns after the change against a run that stays at DAC 128; a step of the wrong sign reads 200 or more | at most 10 | 1.8615 | % | tt | 1.8615 | 1.8615 | met on the schematic | extracted core and tank | 1.8244 (tt) |
| Distance of the tank amplitude from its final value 60 ns after code changes 0 to 127, 127 to 255 and 127 to 128 | at most 10 | 0.62666 | % | ss_hot | 0.13621 | 0.62666 | met on the schematic | extracted core and tank | 0.54353 (ss_hot) |
<!-- end of results -->

## Use

The commands are:

```
make tt          # the whole macro at the typical corner: frequency, I/Q lead, div16 ratio, power
make layout      # build/gds/ of the core, bank, varactor and DAC from layout/*.py
make extract     # their extractions, with MOS fingers merged, into build/extracted/
make crossings   # each block's shortest bench at the crossing corners, outside CI (doc/crossings.md)
make sweep-ch    # coupling capacitance sweep at tt and ss_hot, outside CI (doc/sweeps.md)
make sweep-q     # coil Q sweep from 8 to 16 at tt and ss_hot, outside CI (doc/sweeps.md)
make test        # the project's own tests
python3 scripts/trim.py PART.csv   # trim code from amplitudes measured on a part
.ci/run          # builds from source, runs the tests (make test) and signoff run, prints signoff/pending
```

To run the frequency-locked loop, hold fll and track high and start the band search as usual. The logic searches the bank code with the DAC at mid-scale, searches the DAC code on 4,096-cycle windows, steps the bank once if the DAC ends outside codes 87 to 169, and then tracks the reference, with locked high while the count is within one of eight times the target. With fll low the DAC's ladder is off and vtune tunes the varactors through the mode switch, as before. The datasheet's section on the loop gives its rows and a plot of one lock.

The test command is `make test`. The sign-off tool `signoff` is required; it is installed on the design machines and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which `.ci/run` prints. `signoff/pufquadlc.toml` holds the whole macro, with the core, bank, varactor and DAC simulated from their extractions, and `signoff/qlc_core.toml`, `signoff/qlc_bank.toml`, `signoff/qlc_varactor.toml` and `signoff/qlc_vdac.toml` each drawn block alone (DRC, LVS, extraction and its own row). The flow bench also needs the OpenROAD flow scripts at `$FLOW_HOME` with openroad and yosys on the path, which, like signoff, are installed on the design machines and not by `.ci/run`.

The Python scripts need numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`). The gm/ID tables are made by `make gmid` into `build/gmid/`.

## Documents

- `doc/datasheet.md`: the macro's pins, operating conditions, results, procedures and plots.
- `doc/model.md`: the Python model's equations and the bench behind each parameter.
- `doc/sweeps.md`: the coupling-capacitance and coil-Q sweeps.
- `doc/design_review.rst`: the findings of the plan's reviews, with their fixes and the runs that cover them.
- `doc/operating-point.md`: pair and tail operating point from the gm/ID tables.
- `doc/layout.md`: the drawn core, its floorplan, interleaving and wiring balance.
- `doc/layout_bank.md`, `doc/layout_varactor.md`, `doc/layout_vdac.md`: the drawn bank, varactor and DAC, their floorplans, matching and extracted loads.
- `doc/crossings.md`: the blocks' benches at the crossing corners.
- `doc/time-step.md`: the transient step of the whole-macro benches, 10 ps against 5 ps and 20 ps.
- `doc/failures/`: a short note for each design failure met, with cause and fix.
