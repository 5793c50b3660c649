* The code changes as calibration ends, and the bias lines take several cycles to follow it, so
* the testbench keeps cal_en high for 40 ns more with the states held at zero. It then stops the
* clock in p2 for 30 ns and lets cal_en fall 5 ns into that phase, so that the lines have settled
* again after the replica turns off. The input steps to 300 mV as p1 of the next cycle rises, and
* the clock stops in each of the five phases that follow, so that each output reaches its final
* value before its phase ends. The stops are whole numbers of periods.
* The comparator decides that first cycle on a second state of a few millivolts, inside its
* offset, so the bit can come out either way. With the bit at 0 the first state steps to 150 mV in
* the first held p2, the second state takes that step in the held p1 after it, and the larger
* second state decides the bit 1 for the later held p2s, where the first follower steps again from
* its gate reset with the charged reference branch joined. With the bit at 1 the first state stays
* near zero, so the testbench drops the input for the rest of that p2. The second integrator then
* takes no input, and the steps with the bit at 0 and at 1 come one cycle later. The post leaves
* out the held steps that are too small to judge.
* The including deck sets tclock, period, hold and wait. These lines wire the modulator and its
* logic themselves, like the modulator testbench but with the longer hold on cal_en.

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
rin insource vin 200

* RESET
vreset rst_n 0 pwl(0 0 {tclock+20n} 0 {tclock+20.05n} {vdd})

* MODULATOR
.include spice/modulator.sp
xdut vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd 0 modulator

* CALIBRATION LOGIC
.include build/cosim/calibration_cosim.inc
alogicin [cal_pass rst_n clk] [cal_pass_d rst_n_d clk_d] to_digital
alogic [cal_pass_d rst_n_d clk_d] [cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d] calibration_logic
alogicout [cal_fail_d done_d held_d code4_d code3_d code2_d code1_d code0_d] [cal_fail done cal_en code4 code3 code2 code1 code0] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* LONGER HOLD
await done_d waited wait_delay
.model wait_delay d_buffer rise_delay={wait} fall_delay=10p
vbase base 0 pulse(0 {vdd} {tclock} 50p 50p {period/2-50p} {period})
asequencein [base xdut.p1] [based p1d] to_digital
aquiet waited ~based null null quiet quietb sample_stage
aquietstart quiet quiet_start first_start_delay
aquietend quiet quiet_end first_end_delay
arelease quiet released release_delay
.model release_delay d_buffer rise_delay=5n fall_delay=10p
ahold [cal_en_d ~released] held_d hold_or
.model hold_or d_or rise_delay=1p fall_delay=1p

* TEST SEQUENCE
astart released p1d null null started startedb sample_stage
amark started ~based null null marked markedb sample_stage
.model sample_stage d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0

* INPUT DROPPED AFTER A FIRST BIT OF 1
* The bit is read 5 ns into the first held p2, long after the comparator has decided, and the
* input comes back as p1 rises, after the second integrator has taken its sample.
abitin [bit] [bit_d] to_digital
aread marked read read_delay
.model read_delay d_buffer rise_delay=5n fall_delay=10p
aresume marked p1d null null resumed resumedb sample_stage
aretry bit_d read null resumed retry retryb sample_stage
adrive [started retryb] drive hold_and

* HELD PHASES
* Each hold starts 0.1 ns after a clock edge, inside the phase before the one under test, and ends
* a whole number of periods later, where the clock has the level it is held at, so the clock only
* stretches the phase and never glitches.
afirststart marked first_start first_start_delay
.model first_start_delay d_buffer rise_delay=100p fall_delay=10p
afirstend marked first_end first_end_delay
.model first_end_delay d_buffer rise_delay={hold+100p} fall_delay=10p
asecondstart marked second_start second_start_delay
.model second_start_delay d_buffer rise_delay={hold+period/2+100p} fall_delay=10p
asecondend marked second_end second_end_delay
.model second_end_delay d_buffer rise_delay={2*hold+period/2+100p} fall_delay=10p
athirdstart marked third_start third_start_delay
.model third_start_delay d_buffer rise_delay={2*hold+period+100p} fall_delay=10p
athirdend marked third_end third_end_delay
.model third_end_delay d_buffer rise_delay={3*hold+period+100p} fall_delay=10p
afourthstart marked fourth_start fourth_start_delay
.model fourth_start_delay d_buffer rise_delay={3*hold+3*period/2+100p} fall_delay=10p
afourthend marked fourth_end fourth_end_delay
.model fourth_end_delay d_buffer rise_delay={4*hold+3*period/2+100p} fall_delay=10p
afifthstart marked fifth_start fifth_start_delay
.model fifth_start_delay d_buffer rise_delay={4*hold+2*period+100p} fall_delay=10p
afifthend marked fifth_end fifth_end_delay
.model fifth_end_delay d_buffer rise_delay={5*hold+2*period+100p} fall_delay=10p
afinish marked finish finish_delay
.model finish_delay d_buffer rise_delay={5*hold+3*period+100p} fall_delay=10p

afirst [first_start ~first_end] first_hold hold_and
asecond [second_start ~second_end] second_hold hold_and
athird [third_start ~third_end] third_hold hold_and
afourth [fourth_start ~fourth_end] fourth_hold hold_and
afifth [fifth_start ~fifth_end] fifth_hold hold_and
aquiethold [quiet_start ~quiet_end] quiet_hold hold_and
afreeze [quiet_hold first_hold second_hold third_hold fourth_hold fifth_hold] freeze hold_or
afirstmark [first_hold third_hold fifth_hold] first_steps hold_or
asecondmark [second_hold fourth_hold] second_steps hold_or
.model hold_and d_and rise_delay=1p fall_delay=1p

* CLOCK AND INPUT
alatch based ~freeze null null clockd clockdb clock_latch
.model clock_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
aclockout [clockd] [clocksource] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rclock clocksource clk 50
ainput [drive] [input_level] level_driver
.model level_driver dac_bridge out_low=0 out_high=0.3 t_rise=50p t_fall=50p
binput insource 0 v=v(input_level)
amarkout [first_steps second_steps finish] [first_mark second_mark finished] clock_driver

* The settling error is judged to 0.02 % of the step, so the run tightens the tolerance to 1e-4
* once calibration is done. The power-up and the search run at the common tolerance, as in the
* calibration bench. The analysis is a .tran line because ngspice applies an option changed
* during a pause only to a run started by run, and ignores it in one started by tran.
.tran 20p 1.7u 0 50p uic

.control
set num_threads=1
set wr_vecnames
save v(done) v(first_mark) v(second_mark) v(finished) v(xdut.out1) v(xdut.out2) v(xdut.p1) v(xdut.p2)
+ v(xdut.ra) v(xdut.rb) v(xdut.x1) v(xdut.x2)
stop when v(done) > 0.6
run
option reltol=1e-4
delete all
stop when v(finished) > 0.6
resume
let first_mark = v(first_mark)
let second_mark = v(second_mark)
let first = v(xdut.out1)
let second = v(xdut.out2)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let ra = v(xdut.ra)
let rb = v(xdut.rb)
wrdata steps.txt first_mark second_mark first second p1 p2 ra rb
let x1 = v(xdut.x1)
let x2 = v(xdut.x2)
wrdata states.txt x1 x2
.endc
