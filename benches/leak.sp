leak of both integrators, fixed mid-range code
* The states are released ten cycles before the input steps, so that each has settled where its
* own offset and leak balance before the step moves it away. The input is 300 mV for one period,
* with both edges in the gap after p1 falls, so the second integrator samples it in one p2 and the
* first in the p1 that follows. The second state steps by about 40 to 60 mV (gain 0.125) in that p1 and
* the first by 150 mV in the next p2. After that the input is zero, both reference branches stay
* empty, and each state is read once a cycle while it decays.
* An input edge inside a phase after its island switch has opened moves the floating island with
* the plate, and a falling edge takes the island below ground, where its switch conducts.
* The gate kick on the shared bias line (vbp) is part of what is measured. Every node starts at
* 0 V and the clock waits 1 us for the bias to start, as in the modulator testbenches; a start
* from a solved operating point failed to converge at some corners.
.param tclock=1u
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
vinsource insource 0 pwl(0 0 {tclock+73.05n} 0 {tclock+73.1n} 0.3 {tclock+78.05n} 0.3 {tclock+78.1n} 0)
rin insource vin 200
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clocksource clk 50
vhold hold 0 pwl(0 {vdd} {tclock+20n} {vdd} {tclock+20.05n} 0)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}

xref iref vdd 0 bias_reference
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd 0 bias_dac
xladder vref vhalf vtrip 0 reference_ladder
xphase clk p1 p1a p2 p2a p2d pc vdd 0 phase_generator
xselect 0 vdd p2d ra rb vdd 0 reference_switch
xfirst vin x1 out1 tap1 p1 p1a p2 ra rb hold vref vbp vbc vdd 0 first_integrator
xsecond vin zero_tap x2 out2 outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd 0 second_integrator
xzero 0 zero_out zero_tap vbp vbc vdd 0 follower size=1
xcompare out2 outt pc q qb vdd 0 comparator scale=0.2 dummies=0.8

* The leak is a fraction of a percent a cycle, so this deck keeps the tighter tolerance.
.options reltol=1e-4

.control
set num_threads=1
set wr_vecnames
save v(x1) v(x2)
tran 20p 1.18u 0 50p uic
let first = v(x1)
let second = v(x2)
wrdata states.txt first second
.endc
.end
