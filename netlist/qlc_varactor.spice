.subckt qlc_varactor p n vtune vvar vss

* COUPLING
xcp p vp sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.89 pF, four times the device's 0.2 pF at most
xcn n vn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cbp vp vss 8f ; met3 bottom plate 21.3 um square, area and fringe estimate
cbn vn vss 8f

* VARACTOR PAIR
xmp vp vtune vp vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 ; about 120 fF of change a side, 3.5 bank steps differential
xmn vn vtune vn vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6

* SOURCE AND DRAIN BIAS
xrp vp vvar vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, loss below 1% of the tank
xrn vn vvar vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends qlc_varactor
