.subckt qlc_varactor p n vtune vvar vss

* COUPLING
xcp p vp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, four and a half times the device's 0.1 pF at most
xcn n vn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cbp vp vss 4f ; met3 bottom plate 15.3 um square, area and fringe estimate
cbn vn vss 4f

* VARACTOR PAIR
xmp vp vtune vp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 ; about 27 fF of differential change, near 2.8 bank steps
xmn vn vtune vn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3

* SOURCE AND DRAIN BIAS
xrp vp vvar vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, loss below 1% of the tank
xrn vn vvar vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends qlc_varactor
