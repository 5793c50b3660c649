follower step response after calibration at a 300 MHz clock
* The cycle under test is the first after calibration, where both states start from zero. The
* input is 0 V while calibrating, so the second state stays at zero and the bit is 0; it is 300 mV
* from just after done rises until the first integrator has sampled it, then 150 mV. The first state
* then steps by 150 mV in that cycle's p2 and the second by 150 mV in the next p1. The clock stops
* low for 10 ns in the first step and high for 10 ns in the second, so that each follower's output
* reaches its final value while its phase stays open.
.param tclock=1.0u
.include benches/modulator_tb.inc

* TEST SEQUENCE FROM DONE
vbase base 0 pulse(0 {vdd} {tclock} 50p 50p 1.6167n 3.3333n)
asequencein [base done] [based doned] to_digital
amark doned ~based null null marked markedb mark_stage
.model mark_stage d_dff clk_delay=10p rise_delay=10p fall_delay=10p ic=0
aresume marked resumed resume_delay
.model resume_delay d_buffer rise_delay=8.0000n fall_delay=10p
ahigh marked high_start high_delay
.model high_delay d_buffer rise_delay=9.3333n fall_delay=10p
aend marked high_end end_delay
.model end_delay d_buffer rise_delay=16.0000n fall_delay=10p
arun [markedb resumed] run run_or
akeep [high_start ~high_end] keep keep_and
aclockand [based run] gated clock_and
aclockor [gated keep] clockd clock_or
.model run_or d_or rise_delay=1p fall_delay=1p
.model keep_and d_and rise_delay=1p fall_delay=1p
.model clock_and d_and rise_delay=1p fall_delay=1p
.model clock_or d_or rise_delay=1p fall_delay=1p
aclockout [clockd] [clocksource] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
astartdelay doned input_start start_delay
.model start_delay d_buffer rise_delay=300p fall_delay=10p
ainputdelay marked input_step input_delay
.model input_delay d_buffer rise_delay=500p fall_delay=10p
ainput [input_start input_step] [start_level step_level] level_driver
.model level_driver dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
binput insource 0 v=0.3*v(start_level)-0.15*v(step_level)
amarkout [marked] [mark] clock_driver

* The settling error is judged to 0.02 % of the step, so this deck keeps the tighter tolerance.
.options reltol=1e-4

.control
set num_threads=1
set wr_vecnames
save v(done) v(mark) v(xdut.out1) v(xdut.out2) v(xdut.p1) v(xdut.p2)
tran 20p 1.4u 0 50p uic
let mark = v(mark)
let first = v(xdut.out1)
let second = v(xdut.out2)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
wrdata steps.txt mark first second p1 p2
.endc
.end
