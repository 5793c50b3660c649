first follower error at the smallest passing code of the replica plus two
* For each code tried the replica runs four cycles and its comparator result is read. Passing is
* monotonic in the code, so the smallest passing code is found by bisection, and only the code
* the search must end at runs the fifth cycle: the first integrator takes a 150 mV step, the clock
* stops low for 30 ns so that p2 stays high, and the follower output is judged 2.2 ns after p2
* rises against its final value.
.param code=0
vsupply vdd 0 {vdd}
vrefsource refsource 0 0.3
rref refsource vref 50
vinsource insource 0 pwl(0 0 19n 0 19.05n 0.3 24n 0.3 24.05n 0)
rin insource vin 200
vbase base 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
vrun run 0 pwl(0 {vdd} 24n {vdd} 24.05n 0 55.5n 0 55.55n {vdd})
aclockin [base run] [based rund] to_digital
aclockand [based rund] clockd clock_and
aclockout [clockd] [clocksource] clock_driver
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model clock_and d_and rise_delay=1p fall_delay=1p
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rclock clocksource clk 50
vhold hold 0 pwl(0 {vdd} 18n {vdd} 18.05n 0)
vcode0 code0 0 {vdd*(code%2)}
vcode1 code1 0 {vdd*(floor(code/2)%2)}
vcode2 code2 0 {vdd*(floor(code/4)%2)}
vcode3 code3 0 {vdd*(floor(code/8)%2)}
vcode4 code4 0 {vdd*(floor(code/16)%2)}

xref iref vdd 0 bias_reference
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd 0 bias_dac
xladder vref vhalf vtrip 0 reference_ladder
xphase clk p1 p1a p2 p2a p2d pc vdd 0 phase_generator
xselect 0 vdd p2d ra rb vdd 0 reference_switch
xfirst vin x1 out1 tap1 p1 p1a p2 ra rb hold vref vbp vbc vdd 0 first_integrator
xsecond vin tap1 x2 out2 outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd 0 second_integrator
xreplica outr outtr p1 p2 p2a vdd vref vhalf vbp vbc vdd 0 replica
xcompare outr outtr pc pass passb vdd 0 comparator scale=0.5

* The settling error is judged to 0.02 % of the step, so this deck keeps the tighter tolerance.
.options reltol=1e-4

.control
set num_threads=1
set wr_vecnames

* BISECTION
set low = 0
set high = 32
while $low < $high
  let middle = floor(($low + $high) / 2)
  set code = "$&middle"
  alterparam code = $code
  reset
  save v(pass)
  tran 20p 20n 0 50p
  let pass = v(pass)
  wrdata trial_$code pass
  meas tran passed find v(pass) at=19.5n
  if passed > 0.6
    set high = $code
  else
    let next = $code + 1
    set low = "$&next"
  end
end

* STEP AT THE RESULT
let result = $high + 2
if result > 31
  let result = 31
end
set code = "$&result"
alterparam code = $code
reset
save v(out1) v(p2) v(pass)
tran 20p 58n 0 50p
let first = v(out1)
let p2 = v(p2)
let pass = v(pass)
wrdata step_$code first p2 pass
.endc
.end
