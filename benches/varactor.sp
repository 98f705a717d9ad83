varactor C-V, small and large signal

.param vt=0.1 vcm=0.9 dtank=0

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
vtsrc vtsrc 0 {vt}
rtune vtsrc vtune 10k
xbyp vtune 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vvsrc vvsrc 0 {vdd/3}
rvar vvsrc vvar 10k

* TANK DRIVE, SWING IMPOSED AT THE PINS
vp p 0 dc {vcm} ac 0.5 sin({vcm} {dtank/2} 1.65g)
vn n 0 dc {vcm} ac -0.5 sin({vcm} {-dtank/2} 1.65g)

xvar p n vtune vvar 0 qlc_varactor

.control
let w = 2*pi*1.65e9
op
let ivvar_out = -i(vvsrc)*1e9
let ivtune_out = -i(vtsrc)*1e9
echo "ivvar_na = $&ivvar_out"
echo "ivtune_na = $&ivtune_out"
let vsupply = v(vdd)
set vsupply = "$&vsupply"
setplot const
let vmax = $vsupply - 0.1

* SMALL-SIGNAL C-V, 20 MV STEPS
let npts = floor((vmax - 0.1)/0.02 + 1.5)
let vts = vector(npts)*0
let cvs = vector(npts)*0
let idx = 0
while idx < npts
  let vnow = 0.1 + idx*(vmax - 0.1)/(npts - 1)
  alter vtsrc dc = vnow
  ac lin 1 1.65e9 1.65e9
  let cnow = imag(-i(vp))/w
  set cnow = "$&cnow"
  setplot const
  let cnow = $cnow
  let vts[idx] = vnow
  let cvs[idx] = cnow
  let idx = idx + 1
end

* FIGURES FROM THE C-V
let chalf = (cvs[0] + cvs[npts - 1])/2
let vhalf = -1
let idx = 1
while idx < npts
  if vhalf < 0
    if cvs[idx] ge chalf
      let vhalf = vts[idx - 1] + (chalf - cvs[idx - 1])*(vts[idx] - vts[idx - 1])/(cvs[idx] - cvs[idx - 1])
    end
  end
  let idx = idx + 1
end
alter vtsrc dc = 1.0
ac lin 1 1.65e9 1.65e9
let cmid = imag(-i(vp))/w
let clow_out = cvs[0]*1e15
let cmid_out = cmid*1e15
let chigh_out = cvs[npts - 1]*1e15
let dcsmall_out = (cvs[npts - 1] - cvs[0])*1e15
let margin_low = vhalf - 0.1
let margin_high = vmax - vhalf
echo "c_vt_low_ff = $&clow_out"
echo "c_vt_1v_ff = $&cmid_out"
echo "c_vt_high_ff = $&chigh_out"
echo "dc_small_ff = $&dcsmall_out"
echo "vhalf_v = $&vhalf"
echo "margin_low_v = $&margin_low"
echo "margin_high_v = $&margin_high"

* LARGE SIGNAL, 0.8 V DIFFERENTIAL PEAK, FUNDAMENTAL OVER PERIODS 3 TO 6
alterparam dtank = 0.8
reset
alter vtsrc dc = 0.1
tran 1p 3.63636n 0 1p
let icos = -i(vp)*cos(2*pi*1.65e9*time)
meas tran qlow integ icos from=1.21212n to=3.63636n
let clarge_low = qlow/2.42424e-9*2/(2*pi*1.65e9*0.8)
set clarge_low = "$&clarge_low"
alter vtsrc dc = vmax
tran 1p 3.63636n 0 1p
let icos = -i(vp)*cos(2*pi*1.65e9*time)
meas tran qhigh integ icos from=1.21212n to=3.63636n
let clarge_high = qhigh/2.42424e-9*2/(2*pi*1.65e9*0.8)
meas tran vpmax max v(xvar.vpa) from=1.21212n to=3.63636n
meas tran vpmin min v(xvar.vpa) from=1.21212n to=3.63636n
let swing_ratio = (vpmax - vpmin)/0.8
echo "swing_ratio = $&swing_ratio"
let clarge_low = $clarge_low
let dclarge_out = (clarge_high - clarge_low)*1e15
let steps = dclarge_out/9.6
let cll_out = clarge_low*1e15
let clh_out = clarge_high*1e15
echo "c_large_low_ff = $&cll_out"
echo "c_large_high_ff = $&clh_out"
echo "dc_large_ff = $&dclarge_out"
echo "dc_large_steps = $&steps"
.endc
.end
