.subckt qlc_cmlbuf inp inn outp outn nbias vdd vss

* INPUT COUPLING
* Top plate faces the tank, so the met3 bottom plate loads only the gate node.
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7             ; 100 fF, 0.8 of the swing reaches the gate
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwp gp vss 2f                                             ; bottom plate and via wire, estimate
cwn gn vss 2f
cwip inp vss 1f                                           ; top plate and tap to the tank, estimate
cwin inn vss 1f

* GATE BIAS
* The divider returns through a switch on nbias, so a disabled macro pulls the gates to vdd and draws nothing.
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=24  ; about 0.7 vdd at the gates
xrbot gbias gfoot vss sky130_fd_pr__res_high_po w=0.35 l=56
xmoff gfoot nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 1 k on, small against the 80 k divider
xrbp gp gbias vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 21 k, high-pass corner near 70 MHz
xrbn gn gbias vss sky130_fd_pr__res_high_po w=0.35 l=20

* PAIR AND TAIL
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32  ; gm/ID near 10 at balance
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=17.4 as=17.4 pd=128.7 ps=128.7  ; 15 x the bias diode, 1.5 mA

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=3 l=2.5    ; 400 ohm, 0.6 V differential peak when fully steered
xrln vdd outn vss sky130_fd_pr__res_high_po w=3 l=2.5
cwop outp vss 3f                                          ; output wire, estimate
cwon outn vss 3f

.ends qlc_cmlbuf
