* qlc_bias: reference mirror, enable, replica gate biases and rails for the bank and varactor
.subckt qlc_bias iref en nbias vbn vbc vsw vvar vdd vss

* REFERENCE
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* 10 kohm with the mirror gates filters the reference's noise, and lets enable pull nbias down
* without shorting the user's source
xrnb iref nbias vss sky130_fd_pr__res_high_po w=0.35 l=9.2

* ENABLE
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmepi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* pulls every mirror gate to vss while en is low, the bench's source keeps its current
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* PMOS SOURCES
* a 50 uA sink mirrored up to 100 uA for vbn and 50 uA for vbc
xmsp pg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2
* 100 uA for vbn, which charges the four coupled NMOS gates of the core after enable
xmp1 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmp2 vbc pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2

* NMOS PAIR REPLICA
* one pair device scaled to 100 uA at its share near code 127, on 3 kohm, puts the tail
* drain at 0.27 to 0.37 V over the corners and codes
xmrn vbn vbn rn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=2.03 pd=15.16 ps=15.16
xrrn rn vss vss sky130_fd_pr__res_high_po w=0.35 l=2.8

* COUPLING PAIR REPLICA
* one coupling device scaled to 50 uA at its share near code 127
xmrc vbc vbc rc vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=2 ad=1.131 as=1.131 pd=8.34 ps=8.34
xrrc rc vss vss sky130_fd_pr__res_high_po w=0.35 l=5.6

* VARACTOR CHANNEL BIAS
* vdd/3 from matched 400 kohm segments, so the upper section's step follows the DAC's levels,
* which are vdd-referred too. Noise on vvar reaches f through the tuning slope like vtune noise,
* so the 533 kohm source works into 14 pF, a pole near 20 kHz. Because vvar does not hang on en,
* it is settled before enable.
xrvt1 vdd vvt1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrvt2 vvt1 vvt2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrvt3 vvt2 vvt3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrvt4 vvt3 vvar vss sky130_fd_pr__res_high_po w=0.35 l=400
xrvb1 vvar vvb1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrvb2 vvb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=400
xcvv1 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv2 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv3 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv4 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv5 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv6 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv7 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvv8 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BANK OFF-STATE RAIL
* 50 uA into 9 kohm sets vsw near 0.45 V above vss, so the bank's nfet pass devices keep
* their overdrive at 1.62 V. The follower sources the charge that a major carry draws.
xmsr vswg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2
xmsd vswg vswg vswr vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 ; replica of the follower at a quarter of its current
xrsw vswr vss vss sky130_fd_pr__res_high_po w=0.35 l=8.1
xmsf vdd vswg vsw vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
xmsk vsw nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xcsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF
.ends qlc_bias
