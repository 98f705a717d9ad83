bank capacitance, steps, Q and off-state swing on the bias block's rail

.include $ROOT/benches/bank_fixture.spice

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

* OFF-STATE SWING, CODE 0, 1.1 V DIFFERENTIAL PEAK AT 1.9 GHZ
alterparam code = 0
alterparam codenext = 0
alterparam tstep = 1
alterparam tback = 2
alterparam dtank = 1.1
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
