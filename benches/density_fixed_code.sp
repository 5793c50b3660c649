ones-density at a DC input with the bias code given, no calibration
* The code comes from a calibration at another corner. cal_en holds the states through the first ten
* clock cycles, as the calibration would; the loop started with its states free stopped the
* simulation at the first clock edge at slow. The 200 judged cycles start when done rises.
.param u=0.15 code=16 tclock=1u
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
rin insource vin 200
rclock clocksource clk 50
vinsource insource 0 {u}
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)

* CODE AND ENABLE
vcode4 code4 0 {vdd*floor(code/16)}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcal cal_en 0 pwl(0 0 100n {vdd} {tclock+50n} {vdd} {tclock+50.05n} 0)
vdone done 0 pwl(0 0 {tclock+50n} 0 {tclock+50.05n} {vdd})

.include spice/modulator.sp
xdut vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd 0 modulator

* The co-simulated decks run with trtol at 1, which ngspice sets for XSPICE devices. This deck has
* none, so it sets the same time-step control itself; at 7 the density at 150 mV moved by 0.04.
.options trtol=1

.control
set num_threads=1
set wr_vecnames
save v(bit) v(clk) v(done)
tran 100p 2.08u 0 500p uic
let bit = v(bit)
let clk = v(clk)
let done = v(done)
wrdata bits.txt bit clk done
.endc
.end
