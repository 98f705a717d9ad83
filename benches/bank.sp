bank capacitance, steps, Q and off-state swing

.param code=0 vcm=0.9 dtank=0

* SUPPLIES
vdd vdd 0 {vdd}
vswsrc vswsrc 0 {0.6*vdd}
rsw vswsrc vsw 20k

* CODE BITS, static levels from 1 kohm drivers
vc0 cs0 0 {vdd*(code-2*floor(code/2))}
vc1 cs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 cs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 cs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 cs4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 cs5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc6 cs6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc7 cs7 0 {vdd*floor(code/128)}
rc0 cs0 code0 1k
rc1 cs1 code1 1k
rc2 cs2 code2 1k
rc3 cs3 code3 1k
rc4 cs4 code4 1k
rc5 cs5 code5 1k
rc6 cs6 code6 1k
rc7 cs7 code7 1k

* TANK DRIVE, SWING IMPOSED AT THE PINS
vp p 0 dc {vcm} ac 0.5 sin({vcm} {dtank/2} 1.9g)
vn n 0 dc {vcm} ac -0.5 sin({vcm} {-dtank/2} 1.9g)

xbank p n code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd 0 qlc_bank

* UNIT REFERENCE
vu u 0 dc 0 ac 1
xu u 0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

.control
let w165 = 2*pi*1.65e9

* SMALL-SIGNAL CAPACITANCE AT 1.65 GHZ
foreach c 0 63 64 127 128 255
  alterparam code = $c
  reset
  ac lin 1 1.65e9 1.65e9
  set plot$c = $curplot
  let cd = imag(-i(vp))/w165
  let cu = imag(-i(vu))/w165
  let units = 1
  foreach k 0 1 2 3 4 5 6 7
    let cb$k = units*cu*real(0.5 - v(xbank.swp$k))
    let units = 2*units
  end
end

let c0 = {$plot0}.cd
let c255 = {$plot255}.cd
let lsb = (c255 - c0)/255
let step64 = ({$plot64}.cd - {$plot63}.cd)/lsb
let step128 = ({$plot128}.cd - {$plot127}.cd)/lsb
let cunit = {$plot0}.cu
let c0_out = {$plot0}.cd*1e12
echo "c0_pf = $&c0_out"
let c63_out = {$plot63}.cd*1e12
echo "c63_pf = $&c63_out"
let c64_out = {$plot64}.cd*1e12
echo "c64_pf = $&c64_out"
let c127_out = {$plot127}.cd*1e12
echo "c127_pf = $&c127_out"
let c128_out = {$plot128}.cd*1e12
echo "c128_pf = $&c128_out"
let c255_out = {$plot255}.cd*1e12
echo "c255_pf = $&c255_out"
let lsb_out = lsb*1e15
echo "lsb_ff = $&lsb_out"
echo "step_63_64_lsb = $&step64"
echo "step_127_128_lsb = $&step128"
let cunit_out = cunit*1e15
echo "unit_mim_ff = $&cunit_out"

* ON AND OFF CAPACITANCE OF EACH BIT
let units = 1
foreach k 0 1 2 3 4 5 6 7
  let con = {$plot255}.cb$k
  let coff = {$plot0}.cb$k
  let ratio = con/coff
  let stepunit = (con - coff)/units
  let con_out = con*1e15
  echo "con_ff_b$k = $&con_out"
  let coff_out = coff*1e15
  echo "coff_ff_b$k = $&coff_out"
  echo "ratio_b$k = $&ratio"
  let stepunit_out = stepunit*1e15
  echo "step_ff_b$k = $&stepunit_out"
  let units = 2*units
end

* Q AT CODE 255, 1.4 GHZ, AND AT CODE 0, 1.9 GHZ
alterparam code = 255
reset
ac lin 1 1.4e9 1.4e9
let y = -i(vp)
let q255 = imag(y)/real(y)
echo "q_code255 = $&q255"
alterparam code = 0
reset
ac lin 1 1.9e9 1.9e9
let y = -i(vp)
let q0 = imag(y)/real(y)
echo "q_code0 = $&q0"

* DC PIN CURRENTS
foreach c 0 255
  alterparam code = $c
  reset
  op
  let ivdd = -i(vdd)
  let ivsw = -i(vswsrc)
  let icode = -i(vc0)-i(vc1)-i(vc2)-i(vc3)-i(vc4)-i(vc5)-i(vc6)-i(vc7)
  let ivdd_out = ivdd*1e9
  let ivsw_out = ivsw*1e9
  let icode_out = icode*1e9
  echo "ivdd_na_code$c = $&ivdd_out"
  echo "ivsw_na_code$c = $&ivsw_out"
  echo "icode_na_code$c = $&icode_out"
end

* OFF-STATE SWING, CODE 0, 1.1 V DIFFERENTIAL PEAK AT 1.9 GHZ
alterparam code = 0
alterparam vcm = 1.2
alterparam dtank = 1.1
reset
tran 5p 6n
let peak = max(vecmax(v(p)), vecmax(v(n)))
let vdg = 0
let vdb = 0
let vlow = 10
foreach k 0 1 2 3 4 5 6 7
  foreach s p n
    let peak = max(peak, vecmax(v(xbank.sw$s$k)))
    let vdg = max(vdg, vecmax(abs(v(xbank.sw$s$k) - v(xbank.gate$k))))
    let vdb = max(vdb, vecmax(abs(v(xbank.sw$s$k))))
    let vlow = min(vlow, vecmin(v(xbank.sw$s$k)))
  end
end
echo "peak_node_v = $&peak"
echo "peak_vdg_v = $&vdg"
echo "peak_vdb_v = $&vdb"
echo "min_switch_node_v = $&vlow"
.endc
.end
