bank capacitance, steps, Q, off-state swing and settling on the bias block's rail

.param code=0 codenext=0 tstep=1 tback=2 vcm={vdd-0.9} dtank=0 ftank=1.9g

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
xbias iref en nbias vbn vbc vsw vvar vdd 0 qlc_bias

* CODE BITS
* register outputs through 2 kohm with 0.2 ns edges, code to codenext at tstep and back at tback
.func bitof(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vc0 cs0 0 pwl(0 {vdd*bitof(code,0)} {tstep} {vdd*bitof(code,0)} {tstep+0.2n} {vdd*bitof(codenext,0)} {tback} {vdd*bitof(codenext,0)} {tback+0.2n} {vdd*bitof(code,0)})
vc1 cs1 0 pwl(0 {vdd*bitof(code,1)} {tstep} {vdd*bitof(code,1)} {tstep+0.2n} {vdd*bitof(codenext,1)} {tback} {vdd*bitof(codenext,1)} {tback+0.2n} {vdd*bitof(code,1)})
vc2 cs2 0 pwl(0 {vdd*bitof(code,2)} {tstep} {vdd*bitof(code,2)} {tstep+0.2n} {vdd*bitof(codenext,2)} {tback} {vdd*bitof(codenext,2)} {tback+0.2n} {vdd*bitof(code,2)})
vc3 cs3 0 pwl(0 {vdd*bitof(code,3)} {tstep} {vdd*bitof(code,3)} {tstep+0.2n} {vdd*bitof(codenext,3)} {tback} {vdd*bitof(codenext,3)} {tback+0.2n} {vdd*bitof(code,3)})
vc4 cs4 0 pwl(0 {vdd*bitof(code,4)} {tstep} {vdd*bitof(code,4)} {tstep+0.2n} {vdd*bitof(codenext,4)} {tback} {vdd*bitof(codenext,4)} {tback+0.2n} {vdd*bitof(code,4)})
vc5 cs5 0 pwl(0 {vdd*bitof(code,5)} {tstep} {vdd*bitof(code,5)} {tstep+0.2n} {vdd*bitof(codenext,5)} {tback} {vdd*bitof(codenext,5)} {tback+0.2n} {vdd*bitof(code,5)})
vc6 cs6 0 pwl(0 {vdd*bitof(code,6)} {tstep} {vdd*bitof(code,6)} {tstep+0.2n} {vdd*bitof(codenext,6)} {tback} {vdd*bitof(codenext,6)} {tback+0.2n} {vdd*bitof(code,6)})
vc7 cs7 0 pwl(0 {vdd*bitof(code,7)} {tstep} {vdd*bitof(code,7)} {tstep+0.2n} {vdd*bitof(codenext,7)} {tback} {vdd*bitof(codenext,7)} {tback+0.2n} {vdd*bitof(code,7)})
rc0 cs0 code0 2k
rc1 cs1 code1 2k
rc2 cs2 code2 2k
rc3 cs3 code3 2k
rc4 cs4 code4 2k
rc5 cs5 code5 2k
rc6 cs6 code6 2k
rc7 cs7 code7 2k

* TANK DRIVE, SWING IMPOSED AT THE PINS
vp p 0 dc {vcm} ac 0.5 sin({vcm} {dtank/2} {ftank})
vn n 0 dc {vcm} ac -0.5 sin({vcm} {-dtank/2} {ftank})

xbank p n code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd 0 qlc_bank

* UNIT REFERENCE
vu u 0 dc 0 ac 1
xu u 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.control
let w165 = 2*pi*1.65e9

* RAIL
op
let vsw_out = v(vsw)
echo "vsw_v = $&vsw_out"

* SMALL-SIGNAL CAPACITANCE AT 1.65 GHZ
foreach c 0 63 64 127 128 255
  alterparam code = $c
  alterparam codenext = $c
  reset
  ac lin 1 1.65e9 1.65e9
  set plot$c = $curplot
  let cd = imag(i(vn) - i(vp))/2/w165
  let cu = imag(-i(vu))/w165
  let units = 1
  foreach k 0 1 2 3 4 5 6 7
    let cb$k = units*cu*real(1 - v(xbank.swp$k) + v(xbank.swn$k))/2
    let units = 2*units
  end
end

let c0 = {$plot0}.cd
let c255 = {$plot255}.cd
let lsb = (c255 - c0)/255
let step64 = ({$plot64}.cd - {$plot63}.cd)/lsb
let step128 = ({$plot128}.cd - {$plot127}.cd)/lsb
let cunit = {$plot0}.cu
let c0_out = c0*1e12
echo "c0_pf = $&c0_out"
let c255_out = c255*1e12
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
alterparam codenext = 255
reset
ac lin 1 1.4e9 1.4e9
let y = (i(vn) - i(vp))/2
let q255 = imag(y)/real(y)
echo "q_code255 = $&q255"
alterparam code = 0
alterparam codenext = 0
reset
ac lin 1 1.9e9 1.9e9
let y = (i(vn) - i(vp))/2
let q0 = imag(y)/real(y)
echo "q_code0 = $&q0"

* LARGE SIGNAL, 1.1 V DIFFERENTIAL PEAK AT 1.45 GHZ
* Each code is held 100 ns from its operating point, and the fundamental of the tank
* current is taken over the last 12 periods, after the swing has moved the off nodes.
alterparam dtank = 1.1
alterparam ftank = 1.45e9
let tper = 1/1.45e9
let tend = 100e-9
let tfrom = tend - 12*tper
set tfrom = "$&tfrom"
foreach c 0 63 64 127 128 255
  alterparam code = $c
  alterparam codenext = $c
  reset
  save vp#branch vn#branch
  tran 5p 100n 0 5p
  let icos = (i(vn) - i(vp))/2*cos(2*pi*1.45e9*time)
  meas tran qcos integ icos from=$tfrom to=100n
  let cl = qcos/(12/1.45e9)*2/(2*pi*1.45e9*1.1)
  set cl$c = "$&cl"
end
let lsbl = ($cl255 - $cl0)/255
set lsbl = "$&lsbl"
let stepl64 = ($cl64 - $cl63)/lsbl
let stepl128 = ($cl128 - $cl127)/lsbl
let lsbl_out = lsbl*1e15
echo "lsb_large_ff = $&lsbl_out"
echo "step_large_63_64_lsb = $&stepl64"
echo "step_large_127_128_lsb = $&stepl128"

* SETTLING, 127 TO 128 AT 100 NS AND BACK AT 300 NS
* The capacitance over the 6 periods that end 60 ns after each change is compared
* with the held value of the new code.
alterparam code = 127
alterparam codenext = 128
alterparam tstep = 100e-9
alterparam tback = 300e-9
reset
save vp#branch vn#branch
tran 5p 400n 0 5p
let icos = (i(vn) - i(vp))/2*cos(2*pi*1.45e9*time)
let window = 6/1.45e9
let tup = 100.2e-9 + 60e-9
let tdown = 300.2e-9 + 60e-9
let tup0 = tup - window
let tdown0 = tdown - window
set tup = "$&tup"
set tdown = "$&tdown"
set tup0 = "$&tup0"
set tdown0 = "$&tdown0"
meas tran qup integ icos from=$tup0 to=$tup
meas tran qdown integ icos from=$tdown0 to=$tdown
let cup = qup/window*2/(2*pi*1.45e9*1.1)
let cdown = qdown/window*2/(2*pi*1.45e9*1.1)
let errup = abs(cup - $cl128)/$lsbl
let errdown = abs(cdown - $cl127)/$lsbl
let errmax = max(errup, errdown)
echo "settle_up_lsb = $&errup"
echo "settle_down_lsb = $&errdown"
echo "settle_lsb = $&errmax"

* OFF-STATE SWING, CODE 0, 1.1 V DIFFERENTIAL PEAK AT 1.9 GHZ
alterparam code = 0
alterparam codenext = 0
alterparam tstep = 1
alterparam tback = 2
alterparam vcm = 1.2
alterparam ftank = 1.9e9
reset
delete all
tran 5p 20n 0 5p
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
