calibration after a power-up from 0 V, against a sweep of all 32 codes
* The modulator calibrates with its logic. Beside it, a second bias reference, DAC, ladder,
* phase generator, replica and comparator step through the codes 0 to 31, six cycles each, and
* cal_pass is read at the end of each step. Both start from the same power-up.
.param u=0 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 {u}
vbase base 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
vrun run 0 pwl(0 {vdd} 1.3425u {vdd} 1.34255u 0)
aclockin [base run] [based rund] to_digital
aclockand [based rund] clockd clock_and
aclockout [clockd] [clocksource] clock_driver
.model clock_and d_and rise_delay=1p fall_delay=1p
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* SWEEP CLOCKS AND CODE COUNTER
vsweepclock sweepsource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rsweepclock sweepsource sweep_clk 50
vstep stepclock 0 pulse(0 {vdd} {tclock+30.2n} 50p 50p 15n 30n)
astepin [stepclock] [stepd] to_digital
acount0 q0b stepd null null q0 q0b count_stage
acount1 q1b q0b null null q1 q1b count_stage
acount2 q2b q1b null null q2 q2b count_stage
acount3 q3b q2b null null q3 q3b count_stage
acount4 q4b q3b null null q4 q4b count_stage
.model count_stage d_dff ic=0 clk_delay=10p rise_delay=10p fall_delay=10p
acodeout [q0 q1 q2 q3 q4] [sweep0 sweep1 sweep2 sweep3 sweep4] to_analog

* SWEEP FIXTURE
xsweep_ref sweep_iref vdd 0 bias_reference
xsweep_dac sweep_iref sweep0 sweep1 sweep2 sweep3 sweep4 sweep_vbp sweep_vbc vdd 0 bias_dac
xsweep_ladder vref sweep_vhalf sweep_vtrip 0 reference_ladder
xsweep_phase sweep_clk sp1 sp1a sp2 sp2a sp2d spc vdd 0 phase_generator
xsweep_replica sweep_out sweep_outt sp1 sp2 sp2a vdd vref sweep_vtrip sweep_vbp sweep_vbc vdd 0 replica
xsweep_compare sweep_out sweep_outt spc sweep_pass sweep_passb vdd 0 comparator scale=0.5

.control
set num_threads=1
set wr_vecnames
save v(rst_n) v(done) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(sweep_pass)
tran 100p 1.961u 0 500p uic

* LOGIC
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let cycles = ceil((t_done - t_release) / 5n)
echo "cycles = $&cycles"

* SWEEP, WITH THE LOGIC'S RESULT AT ITS END
let pass = v(sweep_pass)
let done = v(done)
let fail = v(cal_fail)
let result = 16*(v(code4) gt 0.6) + 8*(v(code3) gt 0.6) + 4*(v(code2) gt 0.6) + 2*(v(code1) gt 0.6) + (v(code0) gt 0.6)
wrdata sweep.txt pass done fail result
.endc
.end
