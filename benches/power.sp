power of the analog part from vdd and vref, clocked, 150 mV input, after calibration
* benches/power.py runs this deck and benches/power_logic.sp, and adds the logic's power.
.param u=0.15 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 {u}
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)

* END OF RUN
* The average starts 25 cycles after done, because the power still falls by about 0.008 mW over
* the first 25 cycles of the loop, and runs over 40 cycles; the run stops 1 ns after it.
aendin [done] [doned] to_digital
aend doned ended end_delay
.model end_delay d_buffer rise_delay=326n fall_delay=10p
aendout [ended] [finished] end_driver
.model end_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
save v(done) v(finished) v(supply) v(refsource) i(vsupply) i(vrefsource)
stop when v(finished) > 0.6
tran 100p 1.6u 0 500p uic

* 40 CYCLES FROM 25 AFTER DONE
meas tran t_done when v(done)=0.6 rise=1
let power = -(v(supply)*i(vsupply) + v(refsource)*i(vrefsource))
let from = t_done + 125n
let to = from + 200n
meas tran power_w avg power from=$&from to=$&to
let analog_mw = power_w * 1000
echo "analog_mw = $&analog_mw"

* SHORTER WINDOWS
let to = from + 100n
meas tran power_20_w avg power from=$&from to=$&to
let to = from + 50n
meas tran power_10_w avg power from=$&from to=$&to
let analog_20_cycles_mw = power_20_w * 1000
let analog_10_cycles_mw = power_10_w * 1000
echo "analog_20_cycles_mw = $&analog_20_cycles_mw"
echo "analog_10_cycles_mw = $&analog_10_cycles_mw"
.endc
.end
