.subckt qlc_c2c inp inn out nbias vdd vss

* PAIR WITH MIRROR LOAD
xm1 mir inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  ; fully steered by 0.3 V
xm2 amp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  ; wide, so the rising edge keeps up at slow pfet corners
xm4 amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  ; 6 x the bias diode, 0.6 mA

* COUPLING AND SELF-BIAS
* The pair's levels follow its tail and the supply differently, so its output is AC-coupled and
* xrf holds the first inverter at its own trip point, which tracks process, supply and temperature.
xcc coupled amp sky130_fd_pr__cap_mim_m3_1 w=5 l=5         ; about 50 fF, several times the inverter gate
cwa amp vss 3f                                              ; bottom plate and wire, estimate
xrf coupled mid vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 21 k, bias settles within 3 ns

* SLEEP
* nbias falls to vss while the macro is disabled. The footer then opens and mid is pulled high,
* so the self-biased inverter does not sit at its trip point drawing current.
xns sleep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; quarter of the bias diode, outruns xps
xps sleep vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 3 uA
xnw awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf foot awake vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3 x xn1, moves the trip point little
xpu mid awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTERS
xn1 mid coupled foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; trip near vdd/2 with the footer
xp1 mid coupled vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives one divider clock
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3 x the nfet, trips close to the first stage
cwo out vss 2f                                              ; wire estimate

.ends qlc_c2c
