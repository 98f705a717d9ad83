qlc_c2c behind qlc_cmlbuf at 2.2 GHz and 1.3 GHz

* SUPPLIES AND BIAS
vddb vddb 0 {vdd}
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
ibias vddb nbias 100u
rbias nbias vss 1meg
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TANK STAND-INS
* Smallest tank swing, 0.55 V differential peak around vdd - 0.8 V behind 300 ohm.
vfp srcfp 0 sin({vdd-0.8} 0.275 2.2e9 0 0 0)
vfn srcfn 0 sin({vdd-0.8} 0.275 2.2e9 0 0 180)
rfp srcfp infp 300
rfn srcfn infn 300
vsp srcsp 0 sin({vdd-0.8} 0.275 1.3e9 0 0 0)
vsn srcsn 0 sin({vdd-0.8} 0.275 1.3e9 0 0 180)
rsp srcsp insp 300
rsn srcsn insn 300

* FAST CHAIN
xbuff infp infn bfp bfn nbias vddb vss qlc_cmlbuf
xlfp bfp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlfn bfn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xconf bfp bfn outf nbias vddf vss qlc_c2c
xdivf outf divf vddl vss qlc_div2

* SLOW CHAIN
xbufs insp insn bsp bsn nbias vddb vss qlc_cmlbuf
xlsp bsp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlsn bsn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcons bsp bsn outs nbias vdds vss qlc_c2c
xdivs outs divs vddl vss qlc_div2

.control
save v(outf) v(outs) v(vddf) i(vddf) i(vdds)
tran 1p 10n 0 2p
let half = mean(v(vddf))/2

* 2.2 GHZ
meas tran high_2g2 max v(outf) from=5n to=10n
meas tran low_2g2 min v(outf) from=5n to=10n
meas tran rise_f1 when v(outf)=$&half rise=1 td=5n
meas tran fall_f when v(outf)=$&half fall=1 td=$&rise_f1
meas tran rise_f2 when v(outf)=$&half rise=1 td=$&fall_f
meas tran iavg_f avg i(vddf) from=5n to=9.5454545n
let duty_2g2 = (fall_f - rise_f1)/(rise_f2 - rise_f1)
let current_ma_2g2 = -iavg_f*1e3

* 1.3 GHZ
meas tran high_1g3 max v(outs) from=5n to=10n
meas tran low_1g3 min v(outs) from=5n to=10n
meas tran rise_s1 when v(outs)=$&half rise=1 td=5n
meas tran fall_s when v(outs)=$&half fall=1 td=$&rise_s1
meas tran rise_s2 when v(outs)=$&half rise=1 td=$&fall_s
meas tran iavg_s avg i(vdds) from=5n to=9.6153846n
let duty_1g3 = (fall_s - rise_s1)/(rise_s2 - rise_s1)
let current_ma_1g3 = -iavg_s*1e3

let swing_2g2 = (high_2g2 - low_2g2)/(2*half)
let swing_1g3 = (high_1g3 - low_1g3)/(2*half)
echo "swing_2g2 = $&swing_2g2"
echo "swing_1g3 = $&swing_1g3"
echo "duty_2g2 = $&duty_2g2"
echo "current_ma_2g2 = $&current_ma_2g2"
echo "duty_1g3 = $&duty_1g3"
echo "current_ma_1g3 = $&current_ma_1g3"
.endc
.end
