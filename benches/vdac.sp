tuning DAC: transfer, settling, supply current, mode switch and noise

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref vdd iref 100u
xbias iref vdd nbias vbn vbc vsw vvar vdd 0 qlc_bias
btemp tkelvin 0 v={temper + 273.15}

* VTUNE PIN AS THE HARNESS DRIVES IT
vtsrc vtsrc 0 {vdd/2}
rtune vtsrc vtune 10k
xcpin vtune 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* VARACTORS OF BOTH TANKS AT THEIR COMMON MODE
vcm tank 0 {vdd - 0.8}
xvari tank tank vtune_int vvar 0 qlc_varactor
xvarq tank tank vtune_int vvar 0 qlc_varactor

* CODE AND MODE
* The code steps 0 to 255 at 1 us and back at 2.5 us in the transient; the noise run alters the DC
* values. The transfer is one DC sweep of vcode, whose bits each bbK adds to vbK: vcode is 0 in
* every other run, so there the pins see vbK alone. (An op at each of the 256 codes took 32 s of
* the deck's 42 s at tt; the sweep, which starts each code from the last, takes 3 s.)
vfll fll 0 dc {vdd}
vcode code 0 dc 0
vb0 dac0s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb1 dac1s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb2 dac2s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb3 dac3s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb4 dac4s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb5 dac5s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb6 dac6s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
vb7 dac7s 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
bb0 dac0 dac0s v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bb1 dac1 dac1s v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bb2 dac2 dac2s v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bb3 dac3 dac3s v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bb4 dac4 dac4s v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bb5 dac5 dac5s v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bb6 dac6 dac6s v={vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
bb7 dac7 dac7s v={vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))

* TEST CURRENT FOR THE SWITCH AND OUTPUT IMPEDANCE
itest 0 vtune_int dc 0 ac 1

xdac vtune vtune_int fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vdda 0 qlc_vdac

.control
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
setplot const
let vsup = $vsupply

* TRANSFER AND CURRENT WITH FLL HIGH
dc vcode 0 255 1
let levels_swept = v(vtune_int)
let supply_swept = -i(vdda)
set swept = $curplot
setplot const
let levels = {$swept}.levels_swept
let supply = {$swept}.supply_swept
if length(levels) <> 256
  echo "transfer sweep did not give 256 codes"
  quit 1
end

* DNL AND INL, ENDPOINT LSB
let lsb = (levels[255] - levels[0])/255
let steps = levels[1,255] - levels[0,254]
let dnl = steps/lsb - 1
let inl = (levels - levels[0])/lsb - vector(256)
let dnl_worst = vecmin(dnl)
let dnl_high = vecmax(dnl)
let inl_worst = vecmax(abs(inl))
let lsb_mv = lsb*1e3
let current_high = vecmax(supply)*1e6
let vzero = levels[0]
let vfull = levels[255]
echo "lsb_mv = $&lsb_mv"
echo "v_code0 = $&vzero"
echo "v_code255 = $&vfull"
echo "dnl_lsb = $&dnl_worst"
echo "dnl_max_lsb = $&dnl_high"
echo "inl_lsb = $&inl_worst"
echo "current_fll_high_ua = $&current_high"

* OUTPUT NOISE AT 1 MHZ, CODES 0, 64, 128, 192 AND 255
* Also as a ratio to 4kT Re(Z) of the output, near 1 only if the poly resistors make noise.
let worst_noise = 0
let noise_ratio = 0
let trial = 0
while trial < 5
  let code = trial*64
  if code > 255
    let code = 255
  end
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vb5 dc = vsup*(floor(code/32) - 2*floor(code/64))
  alter vb6 dc = vsup*(floor(code/64) - 2*floor(code/128))
  alter vb7 dc = vsup*(floor(code/128) - 2*floor(code/256))
  op
  let kelvin = v(tkelvin)
  set kelvin = "$&kelvin"
  ac lin 1 1e6 1e6
  let zreal = real(v(vtune_int))
  set zreal = "$&zreal"
  * Two points, because one leaves no integrated plot and setplot previous would then land on the ac run
  noise v(vtune_int) itest lin 2 1e6 1.1e6
  setplot previous
  let density = onoise_spectrum[0]
  set density = "$&density"
  setplot const
  let density = $density
  let thermal = sqrt(4*1.380649e-23*$kelvin*$zreal)
  if density > worst_noise
    let worst_noise = density
    let noise_ratio = density/thermal
  end
  let trial = trial + 1
end
let noise_nv = worst_noise*1e9
echo "noise_nv_rthz = $&noise_nv"
echo "noise_over_thermal = $&noise_ratio"

* FLL LOW: SUPPLY CURRENT AND MODE SWITCH
alter vfll dc = 0
op
let ioff = -i(vdda)*1e6
set ioff = "$&ioff"
setplot const
let ioff = abs($ioff)
echo "current_fll_low_ua = $&ioff"
let rswitch = 0
let vnow = 0.1
while vnow < vsup - 0.099
  alter vtsrc dc = vnow
  ac lin 1 1e3 1e3
  let rnow = mag(v(vtune_int) - v(vtune))
  set rnow = "$&rnow"
  setplot const
  let rnow = $rnow
  if rnow > rswitch
    let rswitch = rnow
  end
  let vnow = vnow + 0.05
end
let rswitch_k = rswitch/1e3
echo "switch_kohm = $&rswitch_k"

* SETTLING FROM 0 TO 255 AND BACK, FLL HIGH
alter vfll dc = vsup
alter vtsrc dc = vsup/2
tran 1n 4u 0 2n
meas tran vrise find v(vtune_int) at=1.3202u
meas tran vhigh find v(vtune_int) at=2.5u
meas tran vfall find v(vtune_int) at=2.8202u
meas tran vlow find v(vtune_int) at=4u
let settle_error = abs(vrise - vhigh)/lsb
if abs(vfall - vlow)/lsb > settle_error
  let settle_error = abs(vfall - vlow)/lsb
end
echo "settle_lsb = $&settle_error"
.endc
.end
