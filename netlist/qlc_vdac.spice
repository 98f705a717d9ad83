.subckt qlc_vdac vtune vtune_int fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vdd vss

* MODE SWITCH
* Low-threshold devices only: a standard-threshold gate stalls near 0.7 to 1.05 V at ss, -40 C, 1.62 V.
xmodeb fllb fll vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmodebp fllb fll vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn vtune fllb vtune_int vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; under 1.2 kohm with the p side from 0.1 V to vdd - 0.1 V
xswp vtune fll vtune_int vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 0.35 um is the shortest low-threshold pfet

* INPUT INVERTERS
xinn0 db0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp0 db0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1 db1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp1 db1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn2 db2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp2 db2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn3 db3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp3 db3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn4 db4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp4 db4 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn5 db5 dac5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp5 db5 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn6 db6 dac6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp6 db6 dac6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn7 db7 dac7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp7 db7 dac7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEG DRIVERS
* Gated inverters, both halves off while fll is low, so the ladder floats on the mode switch.
* Each driver is scaled with the conductance of its legs so that its resistance stays near 0.3%
* of the leg's, which keeps the pull-up and pull-down difference under 0.1 LSB at the 127 to 128 carry.
xdpd0 pu0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpe0 leg0 fllb pu0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdne0 leg0 fll pd0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd0 pd0 db0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd1 pu1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpe1 leg1 fllb pu1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdne1 leg1 fll pd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd1 pd1 db1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd2 pu2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpe2 leg2 fllb pu2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdne2 leg2 fll pd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd2 pd2 db2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd3 pu3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpe3 leg3 fllb pu3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdne3 leg3 fll pd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd3 pd3 db3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd4 pu4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpe4 leg4 fllb pu4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdne4 leg4 fll pd4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd4 pd4 db4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd5 pu5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdpe5 leg5 fllb pu5 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdne5 leg5 fll pd5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdnd5 pd5 db5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdpd6 pu6 db6 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdpe6 leg6 fllb pu6 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdne6 leg6 fll pd6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdnd6 pd6 db6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdpd7 pu7 db7 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xdpe7 leg7 fllb pu7 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xdne7 leg7 fll pd7 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xdnd7 pd7 db7 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* UPPER LEGS
* Bits 7 to 4 drive 8, 4, 2 and 1 unit legs straight onto vtune_int. A parallel output draws
* vdd/(4 R_out) at mid-scale, a quarter of what a full R-2R ladder of the same R_out draws.
xru7_0 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270 ; 128 kohm unit, 16 in parallel give 8 kohm out, 0.15% sigma
xru7_1 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_2 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_3 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_4 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_5 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_6 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru7_7 leg7 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru6_0 leg6 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru6_1 leg6 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru6_2 leg6 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru6_3 leg6 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru5_0 leg5 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru5_1 leg5 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xru4_0 leg4 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270

* LOWER LADDER
* R-2R of the same unit for bits 3 to 0, seen from vtune_int as the sixteenth unit leg
xrl0a leg0 mid0 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl0b mid0 lad0 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl1a leg1 mid1 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl1b mid1 lad1 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl2a leg2 mid2 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl2b mid2 lad2 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl3a leg3 mid3 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrl3b mid3 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xrs0 lad0 lad1 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrs1 lad1 lad2 vss sky130_fd_pr__res_high_po w=0.69 l=270
xrs2 lad2 vtune_int vss sky130_fd_pr__res_high_po w=0.69 l=270
xrta lad0 midt vss sky130_fd_pr__res_high_po w=0.69 l=270
xrtb midt legt vss sky130_fd_pr__res_high_po w=0.69 l=270

* TERMINATION SWITCH
* The 2R termination returns to vss through its own switch, open while fll is low, or the
* ladder would load the vtune pin with 5R (640 kohm) to vss.
xdnt legt fll vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as strong as a lower leg's two series pull-down nfets

* FILTER
xcf vtune_int vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, 4 ns with the ladder against bit skew, small beside the pin's 2 pF
.ends qlc_vdac
