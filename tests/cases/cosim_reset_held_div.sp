Band search RTL in d_cosim with the divided clock held high through reset

vdd vdd 0 1.8

* REFERENCE CLOCK AND CONTROLS
* Reset falls at 2 ns, as on the macro bench, and div16 has no falling edge until 40.5 ns.
vref ref_source 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)
rref ref_source clk_ref 100
cref clk_ref 0 10f
vrst rst_source 0 pwl(0 1.8 2n 1.8 2.2n 0 40n 0 40.2n 1.8)
rrst rst_source rst_n 2k
vstart start_source 0 pwl(0 0 155n 0 155.2n 1.8 195n 1.8 195.2n 0)
rstart start_source start 2k

* DIVIDED CLOCK
* 94.3 MHz, so a 16-cycle window counts 60 edges against a target of 66.
vdiv div16 0 pulse(1.8 0 40.5n 100p 100p 5.2n 10.6n)

* SEARCH
ain [clk_ref rst_n start div16] [d_clk_ref d_rst_n d_start d_clk_div] input_bridge
awindow [0 0 vdd 0 0] [d_track d_w3 d_w2 d_w1 d_w0] input_bridge
atarget [0 0 0 0 0 0 vdd 0 0 0 0 vdd 0]
+ [d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] input_bridge
asearch [d_clk_ref d_rst_n d_start d_track d_clk_div d_w3 d_w2 d_w1 d_w0
+ d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_busy d_done d_error d_locked d_limit]
+ band_search_rtl
.model band_search_rtl d_cosim simulation="ivlng" sim_args=["build/rtl/band_search.vvp"] delay=300p
aout [d_code7 d_code6 d_busy d_error] [code7 code6 busy error] output_bridge

* BRIDGES
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model output_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.1n 1.2u
meas tran first_decision when v(code6)=0.9 rise=1
meas tran code7_end find v(code7) at=1.15u
meas tran busy_end find v(busy) at=1.15u
meas tran error_end find v(error) at=1.15u
let first_decision_ns = first_decision * 1e9
echo "first_decision_ns = $&first_decision_ns"
echo "code7_v = $&code7_end"
echo "busy_v = $&busy_end"
echo "error_v = $&error_end"
.endc
.end
