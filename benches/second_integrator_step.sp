second integrator step response at the calibrated bias code
* The states are held at zero until the fifth clock edge. The input is 300 mV while the first
* integrator samples it and 150 mV while the second samples it and the first state, with the
* reference branch empty, so the second state steps by 150 mV in the next p1. The clock stops high
* at that p1, which stays open until the output has stopped moving.
.param code=10
.param tclock=1u

* SUPPLY, REFERENCE AND INPUT
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
vinsource insource 0 pwl(0 0 {tclock+24n} 0 {tclock+24.05n} 0.3 {tclock+27.8n} 0.3 {tclock+27.85n} 0.15)
rin insource vin 200

* CLOCK AND HOLD
* Six pulses, then the second source holds the clock high from the seventh rising edge on.
vclock clocksource clockstop pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n 6)
vstop clockstop 0 pwl(0 0 {tclock+30n} 0 {tclock+30.05n} {vdd})
rclock clocksource clk 50
vhold hold 0 pwl(0 {vdd} {tclock+20n} {vdd} {tclock+20.05n} 0)

* BIAS CODE
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

* BLOCKS
.include spice/bias_reference.sp
.include spice/bias_dac.sp
.include spice/reference_ladder.sp
.include spice/phase_generator.sp
.include spice/reference_switch.sp
.include spice/follower.sp
.include spice/first_integrator.sp
.include spice/comparator.sp
xref iref vdd 0 bias_reference
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd 0 bias_dac
xladder vref vhalf vtrip 0 reference_ladder
xphase clk p1 p1a p2 p2a p2d pc vdd 0 phase_generator
xselect 0 vdd p2d ra rb vdd 0 reference_switch
xfirst vin x1 out1 tap1 p1 p1a p2 ra rb hold vref vbp vbc vdd 0 first_integrator
xsecond vin tap1 x2 out2 outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd 0 second_integrator
xcompare out2 outt pc q qb vdd 0 comparator scale=0.2 dummies=0.8

* WIRE ESTIMATES OUTSIDE THE CELL, AS IN THE MODULATOR
xw1 p1 0 cparasitic c=20f
xw2 p2 0 cparasitic c=20f
xw3 p1a 0 cparasitic c=10f
xw4 p2a 0 cparasitic c=10f
xw5 p2d 0 cparasitic c=10f
xw6 pc 0 cparasitic c=10f
xw7 tap1 0 cparasitic c=5f
xw8 out2 0 cparasitic c=3f
xw9 vbp 0 cparasitic c=10f

* The settling error is judged to 0.02 % of the step, so this deck keeps the tighter tolerance.
.options reltol=1e-4

.control
set num_threads=1
set wr_vecnames
save v(out2) v(p1)
tran 20p 1.058u 0 50p uic
let output = v(out2)
let p1 = v(p1)
wrdata steps.txt output p1
.endc
.end
