* qlc_user: the user's side of the macro's pins, as the lane's chip presents it
.subckt qlc_user vdd vss en_drive vtune_drive fll_drive dac_drive0 dac_drive1 dac_drive2 dac_drive3
+ dac_drive4 dac_drive5 dac_drive6 dac_drive7 code_drive0 code_drive1 code_drive2 code_drive3
+ code_drive4 code_drive5 code_drive6 code_drive7 trim_drive0 trim_drive1 trim_drive2 trim_drive3
+ iref en vtune fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ out_ip out_in out_qp out_qn div2 div4 div8 div16

* REFERENCE CURRENT
* cascoded source of the bias generator, 1 Mohm out, 0.3 pF of routing
iref vdd iref 100u
rref vdd iref 1meg
xcref iref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ENABLE
* driven by a standard cell through its output resistance
ren en_drive en 2k

* TUNING DAC
* 10 kohm DAC output with a 2 pF bypass at the pin
rvt vtune_drive vtune 10k
xcvt vtune vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* CONTROL WORDS
* register outputs with 2 kohm each
rcd0 code_drive0 code0 2k
rcd1 code_drive1 code1 2k
rcd2 code_drive2 code2 2k
rcd3 code_drive3 code3 2k
rcd4 code_drive4 code4 2k
rcd5 code_drive5 code5 2k
rcd6 code_drive6 code6 2k
rcd7 code_drive7 code7 2k
rfll fll_drive fll 2k
rdd0 dac_drive0 dac0 2k
rdd1 dac_drive1 dac1 2k
rdd2 dac_drive2 dac2 2k
rdd3 dac_drive3 dac3 2k
rdd4 dac_drive4 dac4 2k
rdd5 dac_drive5 dac5 2k
rdd6 dac_drive6 dac6 2k
rdd7 dac_drive7 dac7 2k
rtd0 trim_drive0 trim0 2k
rtd1 trim_drive1 trim1 2k
rtd2 trim_drive2 trim2 2k
rtd3 trim_drive3 trim3 2k

* LANE INPUTS
* 50 fF on each CML output
xlip out_ip vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xlin out_in vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xlqp out_qp vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xlqn out_qn vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* DIVIDED CLOCK LOADS
xld2 div2 vss vss vdd vdd div2_b sky130_fd_sc_hd__inv_2
xld4 div4 vss vss vdd vdd div4_b sky130_fd_sc_hd__inv_2
xld8 div8 vss vss vdd vdd div8_b sky130_fd_sc_hd__inv_2
xld16 div16 vss vss vdd vdd div16_b sky130_fd_sc_hd__inv_2
.ends qlc_user
