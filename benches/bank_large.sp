bank large-signal capacitance and steps, and settling after a code change

.include $ROOT/benches/bank_fixture.spice

.control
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

.endc
.end
