core negative conductance against the loaded tank at codes 0 and 255
vsup vdd 0 {vdd}
vcore0 vddcore0 0 {vdd}
vcore1 vddcore1 0 {vdd}
vlow low 0 0
vtlow vtlow 0 0.1
vthigh vthigh 0 {vdd-0.1}

* The tank is driven by a differential AC current, once with the core and once alone.
* The core's admittance is their difference, so no loop is broken. The partner section's
* coupling inputs are held at the tank's own common mode.

* CODE 0, CORE AND TANK
iref0 vdd iref0 100u
xbias0 iref0 vdd nbias0 vbn0 vbc0 vsw0 vvar0 vdd 0 qlc_bias
xcore0 ip0 in0 hold0 hold0 low low low vdd c0_6 c0_7 nbias0 vbn0 vbc0 vddcore0 0 qlc_core
bhold0 hold0 0 v=(v(ip0)+v(in0))/2
xcoil0 ip0 in0 qlc_coil
xbank0 ip0 in0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 vsw0 vdd 0 qlc_bank
xvar0 ip0 in0 vtlow vvar0 0 qlc_varactor
xbuf0 ip0 in0 op0 on0 nbias0 vdd 0 qlc_cmlbuf
iac0 in0 ip0 dc 0 ac 1

* CODE 0, TANK ALONE
irefp0 vdd irefp0 100u
xbiasp0 irefp0 vdd nbiasp0 vbnp0 vbcp0 vswp0 vvarp0 vdd 0 qlc_bias
rcmp0 tp0 hold0 10meg
xcoilp0 tp0 tn0 qlc_coil
xbankp0 tp0 tn0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 vswp0 vdd 0 qlc_bank
xvarp0 tp0 tn0 vtlow vvarp0 0 qlc_varactor
xbufp0 tp0 tn0 opp0 onp0 nbiasp0 vdd 0 qlc_cmlbuf
iacp0 tn0 tp0 dc 0 ac 1

* CODE 255, CORE AND TANK
iref1 vdd iref1 100u
xbias1 iref1 vdd nbias1 vbn1 vbc1 vsw1 vvar1 vdd 0 qlc_bias
xcore1 ip1 in1 hold1 hold1 low low low vdd c1_6 c1_7 nbias1 vbn1 vbc1 vddcore1 0 qlc_core
bhold1 hold1 0 v=(v(ip1)+v(in1))/2
xcoil1 ip1 in1 qlc_coil
xbank1 ip1 in1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 vsw1 vdd 0 qlc_bank
xvar1 ip1 in1 vthigh vvar1 0 qlc_varactor
xbuf1 ip1 in1 op1 on1 nbias1 vdd 0 qlc_cmlbuf
iac1 in1 ip1 dc 0 ac 1

* CODE 255, TANK ALONE
irefp1 vdd irefp1 100u
xbiasp1 irefp1 vdd nbiasp1 vbnp1 vbcp1 vswp1 vvarp1 vdd 0 qlc_bias
rcmp1 tp1 hold1 10meg
xcoilp1 tp1 tn1 qlc_coil
xbankp1 tp1 tn1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 vswp1 vdd 0 qlc_bank
xvarp1 tp1 tn1 vthigh vvarp1 0 qlc_varactor
xbufp1 tp1 tn1 opp1 onp1 nbiasp1 vdd 0 qlc_cmlbuf
iacp1 tn1 tp1 dc 0 ac 1

* CODE PINS
* register outputs through 2 kohm
rc0_0 low c0_0 2k
rc0_1 low c0_1 2k
rc0_2 low c0_2 2k
rc0_3 low c0_3 2k
rc0_4 low c0_4 2k
rc0_5 low c0_5 2k
rc0_6 low c0_6 2k
rc0_7 low c0_7 2k
rc1_0 vdd c1_0 2k
rc1_1 vdd c1_1 2k
rc1_2 vdd c1_2 2k
rc1_3 vdd c1_3 2k
rc1_4 vdd c1_4 2k
rc1_5 vdd c1_5 2k
rc1_6 vdd c1_6 2k
rc1_7 vdd c1_7 2k

* WIRE AND OUTPUT LOADS
* tank wires as estimated at the top level, lane input and wire on each buffer output
cwip0 ip0 0 40f
cwin0 in0 0 40f
cwtp0 tp0 0 40f
cwtn0 tn0 0 40f
cwip1 ip1 0 40f
cwin1 in1 0 40f
cwtp1 tp1 0 40f
cwtn1 tn1 0 40f
cop0 op0 0 70f
con0 on0 0 70f
copp0 opp0 0 70f
conp0 onp0 0 70f
cop1 op1 0 70f
con1 on1 0 70f
copp1 opp1 0 70f
conp1 onp1 0 70f

.option num_threads=1
.control
op
let vbn_v = v(vbn0)
let vbc_v = v(vbc0)
let tail_v = v(xcore0.xsi.tail)
let ctail_v = v(xcore0.xsi.xcpl.ctail)
let tank_cm_v = v(hold0)
let core_code0_ma = -1000 * i(vcore0)
let core_code255_ma = -1000 * i(vcore1)
let tail_code255_v = v(xcore1.xsi.tail)
let tank_cm_code255_v = v(hold1)
print vbn_v vbc_v tail_v ctail_v tank_cm_v core_code0_ma tail_code255_v tank_cm_code255_v core_code255_ma

ac lin 1101 0.6e9 2.8e9
let f = frequency
let w = 2 * pi * frequency

* CODE 0
let ytotal = 1 / (v(ip0) - v(in0))
let ytank = 1 / (v(tp0) - v(tn0))
let gcore = real(ytotal - ytank)
let gtank = real(ytank)
let ccore = imag(ytotal - ytank) / w
let btotal = imag(ytotal)
meas ac fres0 when btotal=0 cross=1
meas ac gcore0 find gcore at=$&fres0
meas ac gtank0 find gtank at=$&fres0
meas ac ccore0 find ccore at=$&fres0
let f_code0_ghz = fres0 / 1e9
let loop_gain_code0 = -gcore0 / gtank0
let rp_code0_ohm = 1 / gtank0
let c_core_code0_ff = ccore0 * 1e15

* CODE 255
let ytotal = 1 / (v(ip1) - v(in1))
let ytank = 1 / (v(tp1) - v(tn1))
let gcore = real(ytotal - ytank)
let gtank = real(ytank)
let ccore = imag(ytotal - ytank) / w
let btotal = imag(ytotal)
meas ac fres1 when btotal=0 cross=1
meas ac gcore1 find gcore at=$&fres1
meas ac gtank1 find gtank at=$&fres1
meas ac ccore1 find ccore at=$&fres1
let f_code255_ghz = fres1 / 1e9
let loop_gain_code255 = -gcore1 / gtank1
let rp_code255_ohm = 1 / gtank1
let c_core_code255_ff = ccore1 * 1e15

print f_code0_ghz loop_gain_code0 rp_code0_ohm c_core_code0_ff
print f_code255_ghz loop_gain_code255 rp_code255_ohm c_core_code255_ff
.endc
.end
