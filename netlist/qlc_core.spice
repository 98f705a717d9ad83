* qlc_core: both cross-coupled sections with their high-pass coupling pairs and trimmed tails

* COUPLING
* The gates see the other tank through C_h and R_b, a high-pass with a lead of
* 90 deg less atan(w R_b (C_h + C_g)). chw sets the C_h plate for the coupling testbench.
.subckt qlc_coupling p n cp cn code6 code7 nbias vbc vss chw=5
* coupling pair, 8 um fingers as in the section's pairs
xmcp p gcp ctail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmcn n gcn ctail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* C_h about 50 fF
xchp cp gcp sky130_fd_pr__cap_mim_m3_1 w={chw} l={chw}
xchn cn gcn sky130_fd_pr__cap_mim_m3_1 w={chw} l={chw}
* R_b about 330 ohm, the most that keeps a 60 deg lead at 2.05 GHz at ss_hot
xrbp gcp vbc sky130_fd_pr__res_generic_po w=1 l=6.5
xrbn gcn vbc sky130_fd_pr__res_generic_po w=1 l=6.5
* coupling tail, 0.35 of the section tail at every code
xmct ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.5 nf=20 ad=1.818 as=1.818 pd=18.92 ps=18.92
xmc6 c6 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.42 l=0.5 nf=6 ad=0.6612 as=0.6612 pd=6.88 ps=6.88
xmc7 c7 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=0.5 nf=12 ad=1.157 as=1.157 pd=12.04 ps=12.04
xsc6 ctail code6 c6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsc7 ctail code7 c7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends qlc_coupling

* SECTION
* One tank's negative resistance plus the pair that injects the other tank's voltage
.subckt qlc_core_section p n cp cn trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd vss

* pmos pair, DC cross-coupled, sets the tank common mode at vdd - Vsg
xmpp p n vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2
xmpn n p vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2

* nmos pair, gates AC-coupled so the stack fits 1.62 V
xmnp p gp tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
xmnn n gn tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
* about 12 times the gate capacitance
xcgp n gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgn p gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Gate bias from the replica through 12 kohm. The gates must charge within a few tens of
* ns of enable, so the resistors are kept low, at a loss of about 1% of the loop gain.
xrgp gp vbn vss sky130_fd_pr__res_high_po w=0.35 l=12.6
xrgn gn vbn vss sky130_fd_pr__res_high_po w=0.35 l=12.6

* TAIL
* Every leg is built of one 0.57 um finger at l=0.5, about 11.5 uA at tt. The trim's 3, 6, 12
* and 24 units give 6% steps of the fixed 50, so trim 8 carries 74 units for the loop gain at
* ss_hot and the fast process trims down to 50 or 53. The legs on code6 and code7 (16 and 32
* units) raise the current toward code 255, because Rp falls with frequency and a flat tail left
* code 255 short of loop gain while code 0 sat near the top of the window.
xmt0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=28.5 l=0.5 nf=50 ad=4.298 as=4.298 pd=44.72 ps=44.72
xmt1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.5 nf=3 ad=0.3306 as=0.3306 pd=3.44 ps=3.44
xmt2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.42 l=0.5 nf=6 ad=0.6612 as=0.6612 pd=6.88 ps=6.88
xmt3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.84 l=0.5 nf=12 ad=1.157 as=1.157 pd=12.04 ps=12.04
xmt4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=13.68 l=0.5 nf=24 ad=2.149 as=2.149 pd=22.36 ps=22.36
xmt6 t6 nbias vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=0.5 nf=16 ad=1.488 as=1.488 pd=15.48 ps=15.48
xmt7 t7 nbias vss vss sky130_fd_pr__nfet_01v8 w=18.24 l=0.5 nf=32 ad=2.81 as=2.81 pd=29.24 ps=29.24
* leg switches, wide so that they drop under 20 mV
xms1 tail trim0 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 tail trim1 t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xms3 tail trim2 t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xms4 tail trim3 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xms6 tail code6 t6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xms7 tail code7 t7 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74

* coupling pair on the other tank
xcpl p n cp cn code6 code7 nbias vbc vss qlc_coupling
.ends qlc_core_section

* CORE
* I drains take their coupling gates from qn and qp, Q drains from ip and in, so I leads Q.
.subckt qlc_core ip in qp qn trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd vss
xsi ip in qn qp trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd vss qlc_core_section
xsq qp qn ip in trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd vss qlc_core_section
.ends qlc_core
