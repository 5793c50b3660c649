follower saturation edge at the calibrated code
* After calibration the clock stops, so the modulator stands still. Copies of the first and the
* second follower, biased by their own reference and DAC at the code that the logic chose, take a
* slow gate ramp; 1 mV/ns is quasi-static against their 0.3 ns settling. The replica's own gate is
* kept from the calibration, as its comparator strobes it, and held against the first follower's copy.
.param u=0.15 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 {u}

* CLOCK STOP
* The clock is held high from 10 ns after done, two cycles after calibration has ended; the ramp
* starts at a fixed time after the longest search.
vbase base 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
aclockin [base done] [based doned] to_digital
astop doned stopped stop_delay
.model stop_delay d_buffer rise_delay=10n fall_delay=10p
alatch based ~stopped null null clockd clockdb clock_latch
.model clock_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0
aclockout [clockd] [clocksource] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* FOLLOWER COPIES
xprobe_ref probe_iref vdd 0 bias_reference
xprobe_dac probe_iref code0 code1 code2 code3 code4 probe_vbp probe_vbc vdd 0 bias_dac
vramp ramp 0 pwl(0 -0.15 1.36u -0.15 2.11u 0.6)
xfirst ramp first_out first_drain probe_vbp probe_vbc vdd 0 follower size=1
xsecond ramp second_out second_drain probe_vbp probe_vbc vdd 0 follower size=0.5

.control
set num_threads=1
set wr_vecnames
save v(done) v(ramp) v(first_out) v(second_out) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.xrep.gate) v(cal_en) v(xdut.pc)
tran 100p 2.11u 1.0u 500p uic
let last = length(v(done)) - 1
let code = 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
let finished = v(done)[last] gt 0.6
echo "calibrated_code = $&code"
echo "calibration_done = $&finished"
let first_gate = v(ramp)
let second_gate = v(ramp)
let first_output = v(first_out)
let second_output = v(second_out)
let replica_gate = v(xdut.xrep.gate)
let calibrating = v(cal_en)
let strobe = v(xdut.pc)
wrdata ramp.txt first_gate first_output second_gate second_output replica_gate calibrating strobe
.endc
.end
