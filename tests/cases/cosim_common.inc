* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50
cclk clk 0 20f
vreset rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
vsupply vdd 0 {vdd}

* LOGIC UNDER TEST
aindigital [cal_pass_level rst_n clk] [pass_raw rst_n_d clk_d] to_digital
adut [cal_pass_d rst_n_d clk_d] [cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d] calibration_logic
aoutanalog [cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d] [cal_fail done cal_en code4 code3 code2 code1 code0] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.include build/cosim/calibration_cosim.inc

* COMPARATOR STAND-IN
* Passes for codes at or above threshold, and is latched on the falling clock
* edge like the StrongARM strobe so that cal_pass moves half a cycle after the code.
bcode code_value 0 v=16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2}) + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})
bpass cal_pass_level 0 v={vdd}*(v(code_value) > {threshold} - 0.5)
alatch pass_raw ~clk_d null null cal_pass_d cal_pass_n latch_model
.model latch_model d_dff clk_delay=20p rise_delay=20p fall_delay=20p

.control
set num_threads=1
tran 10p 350n

* RESULTS
let half = v(vdd)[0] / 2
let last = length(time) - 1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cycles = ceil((t_done - t_release) / 5n)
let final_code = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let cal_fail_flag = v(cal_fail)[last] gt half
echo "final_code = $&final_code"
echo "cycles = $&cycles"
echo "cal_fail = $&cal_fail_flag"
.endc
