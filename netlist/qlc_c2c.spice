.subckt qlc_c2c inp inn out nbias vdd vss

* PAIR WITH MIRROR LOAD
xm1 mir inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  ; fully steered by 0.3 V
xm2 amp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; low density keeps the diode drop small at ss_cold
xm4 amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  ; 6 x the bias diode, 0.6 mA

* INVERTERS
xn1 mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; trip near the 1.06 V middle of the pair swing
xp1 mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives one divider clock
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  ; 3 x the nfet, for the rising edge at ss_cold
cwa amp vss 1f                                            ; wire estimates
cwo out vss 2f

.ends qlc_c2c
