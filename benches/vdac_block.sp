tuning DAC alone: DC transfer with fll high

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vfll fll 0 dc {vdd}

* VTUNE PIN AS THE HARNESS DRIVES IT
* The varactor gates draw no DC current, so the transfer needs no load on vtune_int.
vtsrc vtsrc 0 {vdd/2}
rtune vtsrc vtune 10k

* CODE
vb0 dac0 0 dc 0
vb1 dac1 0 dc 0
vb2 dac2 0 dc 0
vb3 dac3 0 dc 0
vb4 dac4 0 dc 0
vb5 dac5 0 dc 0
vb6 dac6 0 dc 0
vb7 dac7 0 dc 0

xdac vtune vtune_int fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vdd 0 qlc_vdac

.control
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
setplot const
let vsup = $vsupply

* TRANSFER
let levels = vector(256)*0
let code = 0
while code < 256
  alter vb0 dc = vsup*(floor(code/1) - 2*floor(code/2))
  alter vb1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vb4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vb5 dc = vsup*(floor(code/32) - 2*floor(code/64))
  alter vb6 dc = vsup*(floor(code/64) - 2*floor(code/128))
  alter vb7 dc = vsup*(floor(code/128) - 2*floor(code/256))
  op
  let vout = v(vtune_int)
  set vout = "$&vout"
  setplot const
  let levels[code] = $vout
  let code = code + 1
end

* DNL AND INL, ENDPOINT LSB
let lsb = (levels[255] - levels[0])/255
let steps = levels[1,255] - levels[0,254]
let dnl = steps/lsb - 1
let inl = (levels - levels[0])/lsb - vector(256)
let dnl_worst = vecmin(dnl)
let inl_worst = vecmax(abs(inl))
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_worst"
echo "inl_lsb = $&inl_worst"
.endc
.end
