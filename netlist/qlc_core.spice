* qlc_core: both cross-coupled sections with their high-pass coupling pairs and trimmed tails

* COUPLING
* The gates see the other tank through C_h and R_b, a high-pass with a lead of
* 90 deg less atan(w R_b (C_h + C_g)). chw sets the C_h plate for the coupling testbench.
.subckt qlc_coupling p n cp cn nbias vbc vss chw=5
* coupling pair, moderate inversion so that it is switched at the low end of the band
xmcp p gcp ctail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3
xmcn n gcn ctail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3
* C_h about 50 fF, chosen on the coupling testbench for a 60 deg lead at 2.05 GHz
xchp cp gcp sky130_fd_pr__cap_mim_m3_1 w={chw} l={chw}
xchn cn gcn sky130_fd_pr__cap_mim_m3_1 w={chw} l={chw}
* R_b about 350 ohm
xrbp gcp vbc sky130_fd_pr__res_generic_po w=1 l=7
xrbn gcn vbc sky130_fd_pr__res_generic_po w=1 l=7
* coupling tail, 0.8 mA
xmct ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=33.2 ps=33.2
.ends qlc_coupling

* SECTION
* One tank's negative resistance plus the pair that injects the other tank's voltage
.subckt qlc_core_section p n cp cn trim0 trim1 trim2 trim3 nbias vbn vbc vdd vss

* pmos pair, DC cross-coupled, sets the tank common mode at vdd - Vsg
xmpp p n vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=27.84 as=27.84 pd=103 ps=103
xmpn n p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=27.84 as=27.84 pd=103 ps=103

* nmos pair, gates AC-coupled so the stack fits 1.62 V
xmnp p gp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=50.3 ps=50.3
xmnn n gn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=50.3 ps=50.3
* 4x the gate capacitance, so the swing reaches the gate with little loss
xcgp n gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcgn p gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* gate bias from the replica, 18 kohm keeps the corner of the high-pass near 50 MHz
xrgp gp vbn vss sky130_fd_pr__res_high_po w=0.35 l=19
xrgn gn vbn vss sky130_fd_pr__res_high_po w=0.35 l=19

* tail mirror, l=0.5 from the 100 uA reference at w=4
* fixed part 1.5 mA, trim adds 44 uA per LSB, so code 8 is about 1.9 mA
* The fixed part was cut from 1.87 mA after the tt trim search ended at code 0.
xmt0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=61 l=0.5 nf=4 ad=17.69 as=17.69 pd=63.3 ps=63.3
xmt1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.5 ad=0.51 as=0.51 pd=4.1 ps=4.1
xmt2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.5 ad=1.02 as=1.02 pd=7.6 ps=7.6
xmt3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=7.04 l=0.5 ad=2.04 as=2.04 pd=14.7 ps=14.7
xmt4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=14.08 l=0.5 nf=2 ad=4.08 as=4.08 pd=15.2 ps=15.2
* trim switches, wide so that they drop under 20 mV
xms1 tail trim0 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xms2 tail trim1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xms3 tail trim2 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xms4 tail trim3 t4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2

* coupling pair on the other tank
xcpl p n cp cn nbias vbc vss qlc_coupling
.ends qlc_core_section

* CORE
* I drains take their coupling gates from qn and qp, Q drains from ip and in, so I leads Q.
.subckt qlc_core ip in qp qn trim0 trim1 trim2 trim3 nbias vbn vbc vdd vss
xsi ip in qn qp trim0 trim1 trim2 trim3 nbias vbn vbc vdd vss qlc_core_section
xsq qp qn ip in trim0 trim1 trim2 trim3 nbias vbn vbc vdd vss qlc_core_section
.ends qlc_core
