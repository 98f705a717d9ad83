qlc_div2 chain of four behind qlc_c2c at 2.3 GHz

* SUPPLIES AND BIAS
* The divider supply ramps up from zero to show that the chain starts on its own.
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 pwl(0 0 1n {vdd})
vddl vddl 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
ibias vddb nbias 100u
rbias nbias vss 1meg
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TANK STAND-IN AND CONVERTER
vtp srctp 0 sin({vdd-0.8} 0.275 2.3e9 0 0 0)
vtn srctn 0 sin({vdd-0.8} 0.275 2.3e9 0 0 180)
rtp srctp intp 300
rtn srctn intn 300
xbuf intp intn bufp bufn nbias vddb vss qlc_cmlbuf
xlp bufp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xln bufn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2c bufp bufn clk nbias vddc vss qlc_c2c

* CHAIN WITH LANE LOADS
xdiv1 clk div2 vddd vss qlc_div2
xdiv2 div2 div4 vddd vss qlc_div2
xdiv3 div4 div8 vddd vss qlc_div2
xdiv4 div8 div16 vddd vss qlc_div2
xload1 div2 vss vss vddl vddl nc1 sky130_fd_sc_hd__inv_2
xload2 div4 vss vss vddl vddl nc2 sky130_fd_sc_hd__inv_2
xload3 div8 vss vss vddl vddl nc3 sky130_fd_sc_hd__inv_2
xload4 div16 vss vss vddl vddl nc4 sky130_fd_sc_hd__inv_2

* LOW-FREQUENCY STAGE
* An 80 MHz clock with 200 ps edges through a standard inverter, as the last stage of a slow chain sees.
vslow slowsrc 0 pulse(0 {vdd} 0 200p 200p 6.05n 12.5n)
xdrv slowsrc vss vss vdds vdds slowclk sky130_fd_sc_hd__inv_2
xdivs slowclk slowq vdds vss qlc_div2
xloads slowq vss vss vddl vddl nc5 sky130_fd_sc_hd__inv_2

.control
save v(clk) v(div16) v(slowclk) v(slowq) v(vddb) i(vddd)
tran 1p 60n 0 2p
let half = mean(v(vddb))/2

* RATIO AT 2.3 GHZ
meas tran out_first when v(div16)=$&half rise=1 td=10n
meas tran out_last when v(div16)=$&half rise=6 td=10n
meas tran in_first when v(clk)=$&half rise=1 td=$&out_first
meas tran in_last when v(clk)=$&half rise=81 td=$&out_first
let ratio_2g3 = ((out_last - out_first)/5)/((in_last - in_first)/80)
meas tran ichain avg i(vddd) from=$&out_first to=$&out_last
let current_ma = -ichain*1e3

* RATIO AT 80 MHZ
meas tran slow_out_first when v(slowq)=$&half rise=1 td=5n
meas tran slow_out_last when v(slowq)=$&half rise=2 td=5n
meas tran slow_in_first when v(slowclk)=$&half rise=1 td=$&slow_out_first
meas tran slow_in_last when v(slowclk)=$&half rise=3 td=$&slow_out_first
let ratio_80m = (slow_out_last - slow_out_first)/((slow_in_last - slow_in_first)/2)

echo "ratio_2g3 = $&ratio_2g3"
echo "current_ma = $&current_ma"
echo "ratio_80m = $&ratio_80m"
.endc
.end
