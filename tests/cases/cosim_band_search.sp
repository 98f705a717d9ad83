Band search RTL in d_cosim with digital stimulus

.param vdd=1.8
vdd vdd 0 {vdd}

* REFERENCE CLOCK AND CONTROLS
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source clk_ref 50
cref clk_ref 0 5f
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 112n 0 112.1n {vdd} 132n {vdd} 132.1n 0)
rstart start_source start 1k

* Track low, a 16-cycle window and a target of 62 edges
aref_in [clk_ref rst_n start] [d_clk_ref d_rst_n d_start] input_bridge
aconst_in [0 0 vdd 0 0] [d_track d_w3 d_w2 d_w1 d_w0] input_bridge
atarget_in [0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0]
+ [d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] input_bridge

* DIVIDED CLOCK
* div16 falls linearly from 122 MHz at code 0 to 86 MHz at code 255.
bcode code_value 0 v = (128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+ + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
adiv code_value d_clk_div divided_clock
.model divided_clock d_osc cntl_array=[0 255] freq_array=[122Meg 86Meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=50p fall_delay=50p

* SEARCH
asearch [d_clk_ref d_rst_n d_start d_track d_clk_div d_w3 d_w2 d_w1 d_w0
+ d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_busy d_done d_error d_locked d_limit]
+ band_search_rtl
.model band_search_rtl d_cosim simulation="ivlng" sim_args=["build/rtl/band_search.vvp"] delay=300p

aout [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_done d_error]
+ [code7 code6 code5 code4 code3 code2 code1 code0 busy done error] output_bridge
cl7 code7 0 10f
cl6 code6 0 10f
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clbusy busy 0 5f
cldone done 0 5f
clerror error 0 5f

* BRIDGES
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.2n 4.6u
meas tran busy_rise when v(busy)=0.9 rise=1
meas tran done_rise when v(done)=0.9 rise=1
meas tran code_end find v(code_value) at=4.55u
meas tran done_end find v(done) at=4.55u
meas tran error_end find v(error) at=4.55u
let busy_rise_ns = busy_rise * 1e9
let done_rise_ns = done_rise * 1e9
echo "busy_rise_ns = $&busy_rise_ns"
echo "done_rise_ns = $&done_rise_ns"
echo "code = $&code_end"
echo "done_v = $&done_end"
echo "error_v = $&error_end"
.endc
.end
