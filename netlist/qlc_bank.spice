.subckt qlc_bank p n code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd vss

* FIXED PART
* 1.1 pF across the tank sets C(0) near 2.41 pF with the bank's off-state and the core
xcfix p n sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
cbfix n vss 20f ; met3 bottom plate of the fixed MIM, estimate

* BIT 0
* Each unit of bits 0 to 2, and each group of 8 units above, has its own switch device.
* One wide device per bit put the kit's fixed 50 ohm body resistors behind the whole bit
* and bent the 127 to 128 step to 1.7 LSB. Behind 8 units they add about 3 ps, which
* leaves the steps binary and keeps the device count low enough for whole-macro transients.
xcp0_0 p swp0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit MIM, 37.8 fF at tt for a 15 fF step
xcn0_0 n swn0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp0 swp0 vss 1.2f ; met3 bottom plate, 4.5 um square and strap, estimated at 1.2 fF a unit
cbn0 swn0 vss 1.2f
xsw0_0 swp0 gate0 swn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 12 um a unit: Ron 64 ohm at tt against 8 fF a node when off
xrp0 swp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=27 ; 28 kohm, per bit near the least step error from its loss and poly capacitance
xrn0 swn0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=27
xbiasn0 bias0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, carries leakage only
xbiasp0 bias0 code0 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn0 gateb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum input load
xbufp0 gateb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten0 gate0 gateb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 1.5 pF of bit 7 gates in about 5 ns
xgatep0 gate0 gateb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 1
xcp1_0 p swp1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 2 units a side
xcp1_1 p swp1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn1_0 n swn1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn1_1 n swn1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp1 swp1 vss 2.4f
cbn1 swn1 vss 2.4f
xsw1_0 swp1 gate1 swn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; one 12 um switch a unit
xsw1_1 swp1 gate1 swn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xrp1 swp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21 ; 22 kohm
xrn1 swn1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=21
xbiasn1 bias1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp1 bias1 code1 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn1 gateb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp1 gateb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten1 gate1 gateb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep1 gate1 gateb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 2
xcp2_0 p swp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 4 units a side
xcp2_1 p swp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2_2 p swp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2_3 p swp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_0 n swn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_1 n swn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_2 n swn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_3 n swn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp2 swp2 vss 4.8f
cbn2 swn2 vss 4.8f
xsw2_0 swp2 gate2 swn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; one 12 um switch a unit
xsw2_1 swp2 gate2 swn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw2_2 swp2 gate2 swn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw2_3 swp2 gate2 swn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xrp2 swp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=17 ; 18 kohm
xrn2 swn2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=17
xbiasn2 bias2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp2 bias2 code2 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 gateb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 gateb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten2 gate2 gateb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep2 gate2 gateb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 3
xcp3_0 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 8 units a side
xcp3_1 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_2 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_3 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_4 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_5 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_6 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_7 p swp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_0 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_1 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_2 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_3 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_4 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_5 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_6 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_7 n swn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp3 swp3 vss 9.6f
cbn3 swn3 vss 9.6f
xsw3_0 swp3 gate3 swn3 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9 ; one 96 um switch for 8 units
xrp3 swp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=13 ; 14 kohm
xrn3 swn3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=13
xbiasn3 bias3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp3 bias3 code3 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn3 gateb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp3 gateb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten3 gate3 gateb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep3 gate3 gateb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 4
xcp4_0 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 16 units a side
xcp4_1 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_2 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_3 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_4 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_5 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_6 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_7 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_8 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_9 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_10 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_11 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_12 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_13 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_14 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_15 p swp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_0 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_1 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_2 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_3 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_4 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_5 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_6 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_7 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_8 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_9 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_10 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_11 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_12 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_13 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_14 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_15 n swn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp4 swp4 vss 19.2f
cbn4 swn4 vss 19.2f
xsw4_0 swp4 gate4 swn4 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9 ; one 96 um switch for 8 units
xsw4_1 swp4 gate4 swn4 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xrp4 swp4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 11 kohm
xrn4 swn4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=10
xbiasn4 bias4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp4 bias4 code4 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn4 gateb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp4 gateb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten4 gate4 gateb4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep4 gate4 gateb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 5
xcp5_0 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 32 units a side
xcp5_1 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_2 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_3 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_4 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_5 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_6 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_7 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_8 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_9 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_10 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_11 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_12 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_13 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_14 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_15 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_16 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_17 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_18 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_19 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_20 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_21 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_22 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_23 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_24 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_25 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_26 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_27 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_28 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_29 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_30 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp5_31 p swp5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_0 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_1 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_2 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_3 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_4 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_5 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_6 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_7 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_8 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_9 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_10 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_11 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_12 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_13 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_14 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_15 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_16 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_17 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_18 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_19 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_20 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_21 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_22 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_23 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_24 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_25 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_26 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_27 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_28 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_29 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_30 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn5_31 n swn5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp5 swp5 vss 38.4f
cbn5 swn5 vss 38.4f
xsw5_0 swp5 gate5 swn5 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9 ; one 96 um switch for 8 units
xsw5_1 swp5 gate5 swn5 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw5_2 swp5 gate5 swn5 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw5_3 swp5 gate5 swn5 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xrp5 swp5 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=8 ; 9 kohm
xrn5 swn5 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=8
xbiasn5 bias5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp5 bias5 code5 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn5 gateb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp5 gateb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten5 gate5 gateb5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep5 gate5 gateb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 6
xcp6_0 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 64 units a side
xcp6_1 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_2 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_3 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_4 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_5 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_6 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_7 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_8 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_9 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_10 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_11 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_12 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_13 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_14 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_15 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_16 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_17 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_18 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_19 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_20 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_21 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_22 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_23 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_24 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_25 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_26 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_27 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_28 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_29 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_30 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_31 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_32 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_33 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_34 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_35 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_36 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_37 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_38 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_39 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_40 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_41 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_42 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_43 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_44 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_45 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_46 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_47 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_48 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_49 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_50 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_51 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_52 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_53 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_54 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_55 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_56 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_57 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_58 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_59 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_60 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_61 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_62 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp6_63 p swp6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_0 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_1 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_2 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_3 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_4 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_5 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_6 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_7 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_8 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_9 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_10 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_11 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_12 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_13 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_14 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_15 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_16 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_17 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_18 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_19 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_20 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_21 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_22 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_23 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_24 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_25 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_26 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_27 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_28 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_29 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_30 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_31 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_32 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_33 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_34 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_35 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_36 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_37 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_38 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_39 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_40 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_41 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_42 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_43 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_44 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_45 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_46 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_47 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_48 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_49 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_50 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_51 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_52 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_53 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_54 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_55 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_56 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_57 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_58 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_59 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_60 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_61 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_62 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn6_63 n swn6 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp6 swp6 vss 76.8f
cbn6 swn6 vss 76.8f
xsw6_0 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9 ; one 96 um switch for 8 units
xsw6_1 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_2 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_3 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_4 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_5 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_6 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw6_7 swp6 gate6 swn6 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xrp6 swp6 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=6 ; 7 kohm
xrn6 swn6 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=6
xbiasn6 bias6 code6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp6 bias6 code6 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn6 gateb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp6 gateb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten6 gate6 gateb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep6 gate6 gateb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 7
xcp7_0 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 128 units a side
xcp7_1 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_2 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_3 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_4 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_5 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_6 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_7 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_8 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_9 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_10 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_11 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_12 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_13 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_14 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_15 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_16 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_17 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_18 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_19 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_20 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_21 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_22 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_23 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_24 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_25 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_26 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_27 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_28 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_29 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_30 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_31 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_32 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_33 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_34 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_35 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_36 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_37 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_38 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_39 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_40 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_41 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_42 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_43 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_44 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_45 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_46 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_47 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_48 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_49 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_50 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_51 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_52 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_53 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_54 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_55 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_56 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_57 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_58 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_59 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_60 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_61 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_62 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_63 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_64 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_65 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_66 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_67 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_68 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_69 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_70 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_71 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_72 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_73 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_74 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_75 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_76 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_77 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_78 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_79 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_80 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_81 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_82 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_83 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_84 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_85 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_86 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_87 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_88 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_89 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_90 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_91 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_92 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_93 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_94 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_95 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_96 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_97 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_98 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_99 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_100 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_101 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_102 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_103 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_104 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_105 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_106 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_107 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_108 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_109 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_110 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_111 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_112 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_113 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_114 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_115 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_116 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_117 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_118 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_119 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_120 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_121 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_122 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_123 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_124 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_125 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_126 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp7_127 p swp7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_0 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_1 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_2 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_3 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_4 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_5 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_6 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_7 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_8 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_9 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_10 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_11 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_12 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_13 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_14 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_15 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_16 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_17 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_18 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_19 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_20 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_21 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_22 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_23 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_24 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_25 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_26 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_27 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_28 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_29 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_30 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_31 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_32 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_33 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_34 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_35 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_36 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_37 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_38 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_39 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_40 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_41 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_42 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_43 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_44 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_45 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_46 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_47 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_48 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_49 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_50 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_51 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_52 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_53 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_54 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_55 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_56 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_57 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_58 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_59 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_60 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_61 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_62 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_63 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_64 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_65 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_66 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_67 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_68 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_69 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_70 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_71 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_72 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_73 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_74 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_75 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_76 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_77 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_78 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_79 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_80 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_81 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_82 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_83 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_84 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_85 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_86 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_87 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_88 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_89 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_90 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_91 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_92 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_93 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_94 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_95 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_96 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_97 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_98 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_99 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_100 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_101 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_102 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_103 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_104 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_105 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_106 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_107 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_108 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_109 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_110 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_111 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_112 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_113 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_114 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_115 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_116 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_117 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_118 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_119 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_120 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_121 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_122 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_123 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_124 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_125 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_126 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn7_127 n swn7 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbp7 swp7 vss 153.6f
cbn7 swn7 vss 153.6f
xsw7_0 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9 ; one 96 um switch for 8 units
xsw7_1 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_2 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_3 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_4 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_5 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_6 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_7 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_8 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_9 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_10 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_11 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_12 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_13 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_14 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xsw7_15 swp7 gate7 swn7 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
xrp7 swp7 bias7 vss sky130_fd_pr__res_high_po w=0.35 l=4.2 ; 5.5 kohm
xrn7 swn7 bias7 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xbiasn7 bias7 code7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp7 bias7 code7 vsw vsw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn7 gateb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp7 gateb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten7 gate7 gateb7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep7 gate7 gateb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends qlc_bank
