.subckt qlc_varactor p n vtune vvar vss

* COUPLING
xcp p vp sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 ; 0.60 pF, scaled with the device so that the varactor's share of the swing stays the same
xcn n vn sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
cbp vp vss 5.2f ; met3 bottom plate 17.4 um square, area and fringe estimate
cbn vn vss 5.2f

* VARACTOR PAIR
* Sized for a fine range of at least 1 + 2 delta bank steps at ss, delta being the drift from -40 to
* 105 C at the same code and vtune, so that a lock made at either end holds at the other. The
* model at ss gives 3.12, 2.86 and 3.12 steps at codes 0, 127 and 255 against 2.74, 2.42 and 1.99
* needed, where 16 um gave 2.40, 2.21 and 2.40.
xmp vp vtune vp vss sky130_fd_pr__nfet_01v8 w=20.8 l=0.5 nf=4 ad=6.03 as=6.03 pd=44.6 ps=44.6
xmn vn vtune vn vss sky130_fd_pr__nfet_01v8 w=20.8 l=0.5 nf=4 ad=6.03 as=6.03 pd=44.6 ps=44.6

* SOURCE AND DRAIN BIAS
xrp vp vvar vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, loss below 1% of the tank
xrn vn vvar vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends qlc_varactor
