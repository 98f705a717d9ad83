bank step from code 127 to 128 on the bank alone, its off-state rail from a source

.param code=0
.func bitof(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* SUPPLIES
* vsw at the bias block's 0.42 V at tt, so that the bank runs without qlc_bias
vdd vdd 0 {vdd}
vsw vsw 0 0.42

* CODE BITS
vc0 code0 0 {vdd*bitof(code,0)}
vc1 code1 0 {vdd*bitof(code,1)}
vc2 code2 0 {vdd*bitof(code,2)}
vc3 code3 0 {vdd*bitof(code,3)}
vc4 code4 0 {vdd*bitof(code,4)}
vc5 code5 0 {vdd*bitof(code,5)}
vc6 code6 0 {vdd*bitof(code,6)}
vc7 code7 0 {vdd*bitof(code,7)}

* TANK PINS
vp p 0 dc {vdd-0.9} ac 0.5
vn n 0 dc {vdd-0.9} ac -0.5

xbank p n code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd 0 qlc_bank

.control
let w165 = 2*pi*1.65e9

* SMALL-SIGNAL CAPACITANCE AT 1.65 GHZ
foreach c 0 127 128 255
  alterparam code = $c
  reset
  ac lin 1 1.65e9 1.65e9
  set plot$c = $curplot
  let cd = imag(i(vn) - i(vp))/2/w165
end

let lsb = ({$plot255}.cd - {$plot0}.cd)/255
let step128 = ({$plot128}.cd - {$plot127}.cd)/lsb
let c0_out = {$plot0}.cd*1e12
echo "c0_pf = $&c0_out"
let lsb_out = lsb*1e15
echo "lsb_ff = $&lsb_out"
echo "step_127_128_lsb = $&step128"
.endc
.end
