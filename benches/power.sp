power from vdd and vref, clocked, 150 mV input, after calibration
.param u=0.15 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 {u}
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)

.control
set num_threads=1
save v(done) v(supply) v(refsource) i(vsupply) i(vrefsource)
tran 100p 1.86u 0 500p uic

* 100 CYCLES AFTER THE LATEST DONE
* Calibration ends by 1.335 us even with the longest search, so the window is fixed; t_done
* enters the figure only so that a run whose calibration never ended has no power figure.
meas tran t_done when v(done)=0.6 rise=1
let power = -(v(supply)*i(vsupply) + v(refsource)*i(vrefsource))
meas tran power_w avg power from=1.35u to=1.85u
let total_mw = power_w * 1000 + 0 * t_done
echo "total_mw = $&total_mw"
.endc
.end
