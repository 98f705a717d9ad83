.subckt qlc_varactor p n vtune vvar vss

* Each side is split into two sections whose channels sit at vss and at vvar (0.6 V), so their
* C-V steps fall about 0.7 V apart in vtune and no DAC step carries the whole step of one device.
* Each section pairs a standard and a low-threshold device, which widens its own step by about
* 0.15 V. Against one 20.8 um device at 0.3 V the steepest slope falls to 0.45 at ff_cold and
* 0.53 at ss_hot, with 1.08 and 1.02 of its range. Every device is 1.1 times a quarter of the old
* one to return the range that the upper section loses at ss near vdd.

* LOWER SECTION, CHANNEL AT VSS
xcpa p vpa sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; 0.33 pF, area in proportion to the section's width
xcna n vna sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xmpa vpa vtune vpa vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmpla vpa vtune vpa vss sky130_fd_pr__nfet_01v8_lvt w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmna vna vtune vna vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmnla vna vtune vna vss sky130_fd_pr__nfet_01v8_lvt w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xrpa vpa vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, loss below 1% of the tank
xrna vna vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* UPPER SECTION, CHANNEL AT VVAR
xcpb p vpb sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xcnb n vnb sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xmpb vpb vtune vpb vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmplb vpb vtune vpb vss sky130_fd_pr__nfet_01v8_lvt w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmnb vnb vtune vnb vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xmnlb vnb vtune vnb vss sky130_fd_pr__nfet_01v8_lvt w=5.72 l=0.5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02
xrpb vpb vvar vss sky130_fd_pr__res_high_po w=0.35 l=100
xrnb vnb vvar vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends qlc_varactor
