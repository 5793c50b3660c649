both integrators alone, driven by a set input and bit sequence
* The states are held at zero until the fifth clock edge. From then on stimulus.inc, written by
* benches/model.py, steps the input at the start of each cycle and sets the bit during p1, before
* p2d lets the reference switch take it.
.param code=12
.param tclock=1u

* SUPPLY, REFERENCE AND CLOCK
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
rin insource vin 200
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clocksource clk 50
vhold hold 0 pwl(0 {vdd} {tclock+20n} {vdd} {tclock+20.05n} 0)
.include stimulus.inc

* BIAS CODE
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

* BLOCKS
xref iref vdd 0 bias_reference
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd 0 bias_dac
xladder vref vhalf vtrip 0 reference_ladder
xphase clk p1 p1a p2 p2a p2d pc vdd 0 phase_generator
xselect q qb p2d ra rb vdd 0 reference_switch
xfirst vin x1 out1 tap1 p1 p1a p2 ra rb hold vref vbp vbc vdd 0 first_integrator
xsecond vin tap1 x2 out2 outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd 0 second_integrator

* WIRE ESTIMATES OUTSIDE THE CELLS, AS IN THE MODULATOR
xw1 p1 0 cparasitic c=20f
xw2 p2 0 cparasitic c=20f
xw3 p1a 0 cparasitic c=10f
xw4 p2a 0 cparasitic c=10f
xw5 p2d 0 cparasitic c=10f
xw7 tap1 0 cparasitic c=5f
xw8 out2 0 cparasitic c=3f
xw9 vbp 0 cparasitic c=10f

.control
set num_threads=1
set wr_vecnames
save v(x1) v(x2) v(vin) v(p1) v(p2) v(vbp) v(vbc)
tran 50p 1.235u 0 100p uic
let first = v(x1)
let second = v(x2)
let vin = v(vin)
let p1 = v(p1)
let p2 = v(p2)
wrdata states.txt first second vin p1 p2
let last = length(time) - 1
let vbp_end = v(vbp)[last]
let vbc_end = v(vbc)[last]
echo "vbp = $&vbp_end"
echo "vbc = $&vbc_end"
.endc
.end
