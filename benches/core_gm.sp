core differential conductance of one section at 1.65 GHz with the tail of code 255, the other tank held at AC ground
.include $ROOT/netlist/qlc_bias.spice

* SUPPLIES AND BIASES
vsup vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en nbias vbn vbc vsw vvar vdd 0 qlc_bias

* TRIM CODE 8, TAIL LEGS OF CODE 255
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}

* TANKS
* 1 H chokes carry the DC of each tank and are open at 1.65 GHz; the Q tank is shorted to ground by 1 F.
lip ip cmi 1
lin in cmi 1
lqp qp cmq 1
lqn qn cmq 1
cqp qp 0 1
cqn qn 0 1
idrive in ip dc 0 ac 1

xdut ip in qp qn trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd 0 qlc_core

.control
ac lin 1 1.65e9 1.65e9
let ydiff = 1 / (v(ip) - v(in))
let gneg = -1000 * real(ydiff)
let cdiff = 1e15 * imag(ydiff) / (2 * pi * 1.65e9)
echo "gneg_1p65_ms = $&gneg"
echo "cdiff_1p65_ff = $&cdiff"
op
let vcm = v(ip)
echo "vcm_i_v = $&vcm"
.endc
.end
