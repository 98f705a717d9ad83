* pufquadlc: quadrature LC oscillator, top level with estimated wire loads
.subckt pufquadlc vdd vss iref en vtune fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 out_ip out_in out_qp out_qn div2 div4 div8 div16

* BIAS
xbias iref en nbias vbn vbc vsw vvar vdd vss qlc_bias

* CORE
xcore ip in qp qn trim0 trim1 trim2 trim3 code6 code7 nbias vbn vbc vdd vss qlc_core

* TUNING DAC AND MODE SWITCH
* The vtune pin reaches the varactors only through the mode switch, on while fll is low.
xdac vtune vtune_int fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vdd vss qlc_vdac

* TANK I
xcoili ip in qlc_coil
xbanki ip in code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd vss qlc_bank
xvari ip in vtune_int vvar vss qlc_varactor

* TANK Q
xcoilq qp qn qlc_coil
xbankq qp qn code0 code1 code2 code3 code4 code5 code6 code7 vsw vdd vss qlc_bank
xvarq qp qn vtune_int vvar vss qlc_varactor

* BUFFERS
xbufi ip in out_ip out_in nbias vdd vss qlc_cmlbuf
xbufq qp qn out_qp out_qn nbias vdd vss qlc_cmlbuf

* CONVERTERS AND DIVIDERS
* I drives one dummy stage so that both tanks see the same load
xc2ci out_ip out_in clki nbias vdd vss qlc_c2c
xc2cq out_qp out_qn clkq nbias vdd vss qlc_c2c
xdivd clki dummy vdd vss qlc_div2
xdiv1 clkq div2 vdd vss qlc_div2
xdiv2 div2 div4 vdd vss qlc_div2
xdiv3 div4 div8 vdd vss qlc_div2
xdiv4 div8 div16 vdd vss qlc_div2

* WIRE LOADS
* Estimates of routed metal, kept out of the core's own subcircuit so that it can be
* compared by LVS once drawn. Tank nodes: 150 um of met4 from core to coil, bank and buffer.
cwip ip vss 40f
cwin in vss 40f
cwqp qp vss 40f
cwqn qn vss 40f
cwoip out_ip vss 20f
cwoin out_in vss 20f
cwoqp out_qp vss 20f
cwoqn out_qn vss 20f
cwki clki vss 5f
cwkq clkq vss 5f
cwdd dummy vss 3f
cwd2 div2 vss 5f
cwd4 div4 vss 5f
cwd8 div8 vss 5f
cwd16 div16 vss 5f
cwnb nbias vss 20f
cwvt vtune_int vss 15f ; to both tanks' varactors
.ends pufquadlc
