recovery from an overload at 330 mV, after a power-up with calibration
* Calibration ends by 1.335 us. The input then stays at 330 mV for 300 cycles and drops to
* 150 mV at 2.85 us; the bits of the 300 cycles after that are judged.
.param u=0.33 tclock=1.0u
.include benches/modulator_tb.inc
vinsource insource 0 pwl(0 0.33 2.85u 0.33 2.8505u 0.15)
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)

.control
set num_threads=1
set wr_vecnames
save v(bit) v(clk) v(done)
tran 100p 4.36u 0 500p uic
let bit = v(bit)
let clk = v(clk)
let done = v(done)
wrdata bits.txt bit clk done
.endc
.end
