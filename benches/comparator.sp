comparator decision time, late input reversal and kickback at 200 MHz
.include spice/comparator.sp

* SUPPLIES
* Each comparator of the decision cases has its own source, so that its current can be read.
vdd vdd 0 {vdd}
vddlow vddlow 0 {vdd}
vddhigh vddhigh 0 {vdd}

* CLOCK
* One pulse source with a 50 ohm resistor to each comparator, as if each had its own driver.
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)

* DECISIONS AT 10 MV
* The difference changes sign in the middle of every precharge, so q rises at edges 1 and 3
* and falls at edges 2 and 4. Each input settles through 500 ohm into 1 pF well before the edge.
.subckt decision q vdd clocksource cm=0.65 step=10m
rclock clocksource clk 50
vp psource 0 pwl(0 {cm-step/2} 3.5n {cm-step/2} 3.55n {cm+step/2} 8.5n {cm+step/2} 8.55n {cm-step/2}
+ 13.5n {cm-step/2} 13.55n {cm+step/2} 18.5n {cm+step/2} 18.55n {cm-step/2})
vn nsource 0 pwl(0 {cm+step/2} 3.5n {cm+step/2} 3.55n {cm-step/2} 8.5n {cm-step/2} 8.55n {cm+step/2}
+ 13.5n {cm+step/2} 13.55n {cm-step/2} 18.5n {cm-step/2} 18.55n {cm+step/2})
rp psource inp 500
rn nsource inn 500
cp inp 0 1p
cn inn 0 1p
xcmp inp inn clk q qb vdd 0 comparator
cq q 0 10f
cqb qb 0 10f
.ends
xlow qlow vddlow clocksource decision cm=0.65
xhigh qhigh vddhigh clocksource decision cm=0.9

* INPUT REVERSED 250 PS AFTER THE EDGE
* The source reverses 250 ps after each edge from edge 1 on. There is no hold capacitor on these
* inputs, so only the comparator's own input capacitance slows the reversal at its gates.
.subckt reversal q vdd clocksource amplitude=1m cm=0.775
rclock clocksource clk 50
vp psource 0 pwl(0 {cm-0.005} 1.5n {cm-0.005} 1.55n {cm+amplitude/2} 6.25n {cm+amplitude/2} 6.3n {cm-amplitude/2}
+ 11.25n {cm-amplitude/2} 11.3n {cm+amplitude/2} 16.25n {cm+amplitude/2} 16.3n {cm-amplitude/2}
+ 21.25n {cm-amplitude/2} 21.3n {cm+amplitude/2})
vn nsource 0 pwl(0 {cm+0.005} 1.5n {cm+0.005} 1.55n {cm-amplitude/2} 6.25n {cm-amplitude/2} 6.3n {cm+amplitude/2}
+ 11.25n {cm+amplitude/2} 11.3n {cm-amplitude/2} 16.25n {cm-amplitude/2} 16.3n {cm+amplitude/2}
+ 21.25n {cm-amplitude/2} 21.3n {cm+amplitude/2})
rp psource inp 500
rn nsource inn 500
xcmp inp inn clk q qb vdd 0 comparator
cq q 0 10f
cqb qb 0 10f
.ends
xrev1 qrev1 vdd clocksource reversal amplitude=1m
xrev3 qrev3 vdd clocksource reversal amplitude=3m
xrev10 qrev10 vdd clocksource reversal amplitude=10m

.control
set num_threads=1
tran 1p 26n
let half = v(vdd)[0] / 2

* DECISION TIMES
* A missed crossing leaves a preset that reads as a decision of about 1 s.
let worst = 0
foreach edge 1 2 3 4
  let tstart = 0.9n + $edge * 5n
  foreach case low high
    let tclock = 0
    let tq = 1
    meas tran tclock when v(x{$case}.clk)=$&half rise=1 from=$&tstart
    if $edge % 2
      meas tran tq when v(q$case)=$&half rise=1 from=$&tstart
    else
      meas tran tq when v(q$case)=$&half fall=1 from=$&tstart
    end
    let worst = max(worst, tq - tclock)
  end
end
let decision_ps = worst * 1e12
echo "decision_ps = $&decision_ps"

* KICKBACK
* Peak excursion after edge 2 against the value just before the edge. A failed measurement
* leaves the presets, which read as 2 V.
let kick = 0
foreach node xlow.inp xlow.inn xhigh.inp xhigh.inn
  let before = 1
  let lowest = -1
  let highest = 1
  meas tran before find v($node) at=10.95n
  meas tran lowest min v($node) from=10.95n to=12.5n
  meas tran highest max v($node) from=10.95n to=12.5n
  let kick = max(kick, max(before - lowest, highest - before))
end
let kickdiff = 0
let lowdiff = v(xlow.inp) - v(xlow.inn)
let highdiff = v(xhigh.inp) - v(xhigh.inn)
foreach difference lowdiff highdiff
  let before = 1
  let lowest = -1
  let highest = 1
  meas tran before find $difference at=10.95n
  meas tran lowest min $difference from=10.95n to=12.5n
  meas tran highest max $difference from=10.95n to=12.5n
  let kickdiff = max(kickdiff, max(before - lowest, highest - before))
end
let kickback_mv = kick * 1e3
let kickback_diff_mv = kickdiff * 1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"

* LATE REVERSAL
* The right answer is the input before the reversal, 1 at edges 1 and 3 and 0 at edges 2 and 4.
foreach size 1 3 10
  let errors = 0
  foreach edge 1 2 3 4
    let tsample = 1n + $edge * 5n + 4.5n
    let qsample = -1
    meas tran qsample find v(qrev$size) at=$&tsample
    let expected = $edge % 2
    let errors = errors + abs((qsample gt half) - expected) + (qsample lt 0)
  end
  echo "reversal_{$size}mv_errors = $&errors"
end

* SUPPLY CURRENT
meas tran ilow avg i(vddlow) from=6.025n to=26.025n
meas tran ihigh avg i(vddhigh) from=6.025n to=26.025n
let supply_ua = max(-ilow, -ihigh) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
