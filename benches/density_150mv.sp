ones-density at 150 mV after a power-up with calibration
.param u=0.15 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 {u}
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)

* END OF RUN
* The run stops 3 ns after the 200th rising clock edge after done.
aendin [done] [doned] to_digital
aend doned ended end_delay
.model end_delay d_buffer rise_delay=1003n fall_delay=10p
aendout [ended] [finished] end_driver
.model end_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
set wr_vecnames
save v(bit) v(clk) v(done) v(finished) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4)
stop when v(finished) > 0.6
tran 100p 2.36u 0 500p uic
let bit = v(bit)
let clk = v(clk)
let done = v(done)
wrdata bits.txt bit clk done

* CALIBRATION RESULT
let last = length(time) - 1
let code = 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
echo "calibrated_code = $&code"
.endc
.end
