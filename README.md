# pufquadlc

pufquadlc is a quadrature LC oscillator hard macro on SKY130 for the half-rate clocks of an optical-link CDR lane. Two identical LC tanks, I and Q, are locked in quadrature by high-pass V/I coupling: in each tank a common-source pair, driven from the other tank through a series cap_mim_m3_1 and a poly resistor, injects a current that leads by about 60 to 70 degrees, so it adds nearly in phase with the cross-coupled pair's current. Each tank is tuned by an 8-bit binary MIM bank and an inversion-mode varactor, and its amplitude is set by a 4-bit tail trim. CML buffers drive both phases out, and a CML-to-CMOS converter and a divide-by-16 chain serve the lane's frequency counter. Band-search logic in SystemVerilog finds the bank code against the 50 MHz reference.

The macro is a first cut on transistors. It oscillates in quadrature with I leading Q and divides by 16 at the typical corner. The corners, mismatch, layout and model are still open, as the pending list says.

## Block diagram

```
   vtune  code[7:0]                     trim[3:0]   en   iref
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
```

| Block | Netlist | Contents |
|---|---|---|
| qlc_core | `netlist/qlc_core.spice` | both sections: PMOS pair, AC-coupled NMOS pair, trimmed tail, coupling pair with C_h and R_b |
| qlc_bank | `netlist/qlc_bank.spice` | fixed 1.1 pF, 8 bits of unit MIMs with switches, drivers on the vsw rail |
| qlc_varactor | `netlist/qlc_varactor.spice` | nfet_01v8 inversion-mode pair behind coupling MIMs |
| qlc_coil | `netlist/qlc_coil.spice` | 2.5 nH, Q of 12, lumped |
| qlc_bias | `netlist/qlc_bias.spice` | reference mirror, enable, replica biases, vsw and vvar rails |
| qlc_cmlbuf | `netlist/qlc_cmlbuf.spice` | AC-coupled NMOS pair with poly loads |
| qlc_c2c | `netlist/qlc_c2c.spice` | NMOS pair, PMOS mirror load, inverters |
| qlc_div2 | `netlist/qlc_div2.spice` | TSPC divide-by-2 |
| pufquadlc | `netlist/pufquadlc.spice` | top level with estimated wire loads |
| band_search | `rtl/band_search.sv` | counts both div16 edges, binary search on the code |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA, sunk by the macro |
| en | input | high to run |
| vtune | input | 0.1 V to vdd - 0.1 V, higher is lower frequency |
| code0 .. code7 | input | bank code, 255 is the lowest frequency |
| trim0 .. trim3 | input | tail current trim, 8 is nominal |
| out_ip, out_in, out_qp, out_qn | output | buffered I and Q, CML |
| div2, div4, div8, div16 | output | CMOS divided clocks of Q |

The band search takes clk_ref, rst_n, start, clk_div, window_log2[3:0] and target[12:0] (the expected count of both edges of div16 over 2^window_log2 reference cycles) and gives code[7:0], busy, done and error. start must not be raised before en, and the first window waits 20 reference cycles for the oscillator to start.

## Results

RESULTS_TABLE

## Use

Two commands cover the work:

```
make tt        # the whole macro at the typical corner: frequency, I/Q lead, div16 ratio, power
.ci/run        # builds from source, runs the tests (make test) and signoff run, prints signoff/pending
```

The test command is `make test`. The sign-off tool `signoff` is required; it is installed on the design machines and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which `.ci/run` prints.

The Python scripts need numpy, scipy, pytest and matplotlib (`requirements.txt`). The gm/ID tables are made by `make gmid` into `build/gmid/`.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews, with their fixes and the runs that cover them.
- `doc/operating-point.md`: pair operating point from the gm/ID tables, and why the NMOS gates are AC-coupled.
- `doc/failures/`: a short note for each design failure met, with cause and fix.
