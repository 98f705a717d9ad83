* Fixture of the bank benches: the bias block, the code bits and the tank pins driven by sources,
* included by bank.sp (small signal) and bank_large.sp (large signal and settling).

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
