coupling stage, i_tank/v_in after the reference's coupling testbench
.include $ROOT/netlist/qlc_core.spice
vsup vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en nbias vbn vbc vsw vvar vdd 0 qlc_bias

* TANK SIDE
* each drain returns through half the tank's Rp to the tank common mode
vcm cm 0 {vdd-0.8}
vm25p cm d25p 0
vm25n cm d25n 0
vm50p cm d50p 0
vm50n cm d50n 0
vm100p cm d100p 0
vm100n cm d100n 0
r25p d25p o25p 155
r25n d25n o25n 155
r50p d50p o50p 155
r50n d50n o50n 155
r100p d100p o100p 155
r100n d100n o100n 155

* OTHER TANK
ein inp cm vin 0 0.5
einn inn cm vin 0 -0.5
vin vin 0 dc 0 ac 1

* C_h of about 25, 50 and 100 fF, tail legs off as at code 0
x25 o25p o25n inp inn 0 0 nbias vbc 0 qlc_coupling chw=3.5
x50 o50p o50n inp inn 0 0 nbias vbc 0 qlc_coupling chw=5
x100 o100p o100n inp inn 0 0 nbias vbc 0 qlc_coupling chw=7

.control
ac lin 51 1.2e9 2.2e9
let g25 = (i(vm25p) - i(vm25n))
let g50 = (i(vm50p) - i(vm50n))
let g100 = (i(vm100p) - i(vm100n))
let ph25 = 180 / pi * cph(g25)
let ph50 = 180 / pi * cph(g50)
let ph100 = 180 / pi * cph(g100)
let m25 = 1000 * mag(g25)
let m50 = 1000 * mag(g50)
let m100 = 1000 * mag(g100)
meas ac lead_ch25_1p27_deg find ph25 at=1.27e9
meas ac lead_ch25_2p05_deg find ph25 at=2.05e9
meas ac lead_1p27_deg find ph50 at=1.27e9
meas ac lead_2p05_deg find ph50 at=2.05e9
meas ac lead_ch100_1p27_deg find ph100 at=1.27e9
meas ac lead_ch100_2p05_deg find ph100 at=2.05e9
meas ac gm_ch25_1p27_ms find m25 at=1.27e9
meas ac gm_1p27_ms find m50 at=1.27e9
meas ac gm_2p05_ms find m50 at=2.05e9
meas ac gm_ch100_1p27_ms find m100 at=1.27e9
op
print v(vbc) v(x50.ctail) v(nbias)
.endc
.end
