qlc_cmlbuf driven from a stand-in tank at 2.0 GHz

* SUPPLIES AND BIAS
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ibias vddb nbias 100u
rbias nbias vss 1meg
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TANK STAND-IN
* Each side swings 0.275 V around vdd - 0.8 V behind 300 ohm.
vsp srcp 0 dc {vdd-0.8} ac 1 sin({vdd-0.8} 0.275 2e9 0 0 0)
vsn srcn 0 dc {vdd-0.8} sin({vdd-0.8} 0.275 2e9 0 0 180)
rsp srcp senp 300
rsn srcn inn 300
vsense senp inp 0

* DEVICE AND LOADS
xbuf inp inn outp outn nbias vddb vss qlc_cmlbuf
xlp outp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xln outn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2c outp outn cmos nbias vddc vss qlc_c2c
xdiv cmos divq vddc vss qlc_div2

.control
save v(inp) v(inn) v(outp) v(outn) i(vddb) i(vsense)

* INPUT CAPACITANCE
ac lin 1 2e9 2e9
let yin = i(vsense)/v(inp)
let cin = imag(yin)/(2*pi*2e9)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* LARGE SIGNAL
tran 1p 8n 0 2p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vout_max max vout from=6n to=8n
meas tran vout_min min vout from=6n to=8n
meas tran ibuf avg i(vddb) from=6n to=8n
meas tran tin when vin=0 rise=13
meas tran tout when vout=0 rise=1 td=$&tin
let swing = (vout_max - vout_min)/2
let current_ma = -ibuf*1e3
let delay_ps = (tout - tin)*1e12
echo "swing_vpk = $&swing"
echo "current_ma = $&current_ma"
echo "delay_ps = $&delay_ps"
.endc
.end
