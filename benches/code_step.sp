first follower current after code steps, whole modulator in calibration mode
* The code runs 8, 24, 23, 7 and 8, twelve cycles each, so the steps are sixteen codes up, one
* down with every bit toggling, sixteen down and one up. The source current of the first follower
* is sampled once a cycle near the end of p2, so the per-cycle kick does not enter the figure.
* benches/code_step.py runs this deck. It adds the source transistor's fingers to the save line
* and defines the vector source as their summed drain current, from the netlist simulated.
.param tclock=1.0u
.csparam tclock={tclock}

* POWER-UP
* Every node starts at 0 V and the clock is held low until the bias reference has started, as in
* the modulator testbench. The isolated p-wells of the followers made the operating point fail.
vsupplysource supplysource 0 pwl(0 0 100n {vdd})
rsupply supplysource vdd 0.5
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
vinsource insource 0 0.15
rin insource vin 200
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clocksource clk 50
vcal cal_en 0 {vdd}

* CODES
vcode0 code0 0 pwl(0 0 {tclock+120.2n} 0 {tclock+120.25n} {vdd} {tclock+240.2n} {vdd} {tclock+240.25n} 0)
vcode1 code1 0 pwl(0 0 {tclock+120.2n} 0 {tclock+120.25n} {vdd} {tclock+240.2n} {vdd} {tclock+240.25n} 0)
vcode2 code2 0 pwl(0 0 {tclock+120.2n} 0 {tclock+120.25n} {vdd} {tclock+240.2n} {vdd} {tclock+240.25n} 0)
vcode3 code3 0 pwl(0 {vdd} {tclock+120.2n} {vdd} {tclock+120.25n} 0 {tclock+240.2n} 0 {tclock+240.25n} {vdd})
vcode4 code4 0 pwl(0 0 {tclock+60.2n} 0 {tclock+60.25n} {vdd} {tclock+180.2n} {vdd} {tclock+180.25n} 0)

.include spice/modulator.sp
xdut vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd 0 modulator

.control
set num_threads=1
save v(xdut.vbp) v(xdut.vbc)
let stop = tclock + 300n
tran 20p $&stop 0 100p uic
let source_ua = abs(source) * 1e6

* ONE SAMPLE A CYCLE
let samples = vector(60)
let k = 0
while k < 60
  let t = tclock + k * 5n + 4.6n
  meas tran sample find source_ua at=$&t
  let samples[k] = sample
  let k = k + 1
end

* SETTLING OF EACH STEP
* Samples 12 to 23 follow the first step, and so on. A step settles at the first sample from
* which every later sample of its segment is within 1 % of the segment's last one.
let worst = 0
let step = 1
while step < 5
  let first = step * 12
  let last = first + 11
  let final = samples[last]
  let settled = last
  let k = last
  while k >= first
    if abs(samples[k] - final) > 0.01 * final
      break
    end
    let settled = k
    let k = k - 1
  end
  let before = samples[first - 1]
  let settle_ns = (settled * 5n + 4.4n - step * 60n) * 1e9
  echo "step $&step: $&before uA to $&final uA, within 1 % after $&settle_ns ns"
  if settle_ns > worst
    let worst = settle_ns
  end
  let step = step + 1
end
let settle_cycles = worst / 5
echo "settle_ns = $&worst"
echo "settle_cycles = $&settle_cycles"

* KICK IN THE LAST CYCLE AT CODE 8
let from = tclock + 295n
let to = tclock + 300n
meas tran peak max source_ua from=$&from to=$&to
meas tran trough min source_ua from=$&from to=$&to
let ripple_pct = 100 * (peak - trough) / samples[59]
echo "ripple_pct = $&ripple_pct"
.endc
.end
