* SUPPLY AND REFERENCE
* Every node starts at 0 V. The clock waits, held low, until the bias reference has started,
* which keeps the power-up cheap to simulate; rst_n is released four cycles after it starts.
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
rin insource vin 200

* CLOCK AND RESET
* Each testbench drives clocksource and insource itself.
rclock clocksource clk 50
vreset rst_n 0 pwl(0 0 {tclock+20n} 0 {tclock+20.05n} {vdd})

* MODULATOR
.include spice/modulator.sp
xdut vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd 0 modulator

* CALIBRATION LOGIC
.include build/cosim/calibration_cosim.inc
alogicin [cal_pass rst_n clk] [cal_pass_d rst_n_d clk_d] to_digital
alogic [cal_pass_d rst_n_d clk_d] [cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d] calibration_logic
alogicout [cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d] [cal_fail done cal_en code4 code3 code2 code1 code0] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
