calibration comparator on follower loads: decision time, late input reversal and kickback at 200 MHz
.include spice/comparator.sp
.include spice/follower.sp
.include spice/bias_reference.sp
.include spice/bias_dac.sp
.param code=16

* SUPPLIES
* Each comparator of the decision cases has its own source, so that its current can be read.
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vddlow vddlow 0 pwl(0 0 100n {vdd})
vddhigh vddhigh 0 pwl(0 0 100n {vdd})

* FOLLOWER BIAS AT A FIXED CODE
* Every node starts at 0 V, and the clock waits for the bias lines as in the modulator testbenches.
xref iref vdd 0 bias_reference
vcode0 code0 0 {vdd*(code%2)}
vcode1 code1 0 {vdd*(floor(code/2)%2)}
vcode2 code2 0 {vdd*(floor(code/4)%2)}
vcode3 code3 0 {vdd*(floor(code/8)%2)}
vcode4 code4 0 {vdd*(floor(code/16)%2)}
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd 0 bias_dac

* CLOCK
* One pulse source with a 50 ohm resistor to each comparator, as if each had its own driver.
vclock clocksource 0 pulse(0 {vdd} 1.001u 50p 50p 2.45n 5n)

* DECISIONS AT 10 MV
* Both inputs are full-size follower outputs, as the replica output and its trip follower are.
* The gates move by 10 mV in the middle of every precharge, so q rises at edges 1 and 3 and falls
* at edges 2 and 4. The replica gate sits on its 2 pF state and the trip gate on a 1 pF tap.
.subckt decision q vdd vddc clocksource vbp vbc cm=0.15 step=10m
rclock clocksource clk 50
vp psource 0 pwl(0 {cm-step/2} 1.0035u {cm-step/2} 1.00355u {cm+step/2} 1.0085u {cm+step/2} 1.00855u {cm-step/2}
+ 1.0135u {cm-step/2} 1.01355u {cm+step/2} 1.0185u {cm+step/2} 1.01855u {cm-step/2})
vn nsource 0 pwl(0 {cm+step/2} 1.0035u {cm+step/2} 1.00355u {cm-step/2} 1.0085u {cm-step/2} 1.00855u {cm+step/2}
+ 1.0135u {cm+step/2} 1.01355u {cm-step/2} 1.0185u {cm-step/2} 1.01855u {cm+step/2})
rp psource gp 200
rn nsource gn 200
xcp gp 0 cap_cmim w=36.5u l=36.5u
xcn gn 0 cap_cmim w=25.8u l=25.8u
xfp gp inp dp vbp vbc vdd 0 follower size=1
xfn gn inn dn vbp vbc vdd 0 follower size=1
xcmp inp inn clk q qb vddc 0 comparator scale=0.5
xbp qn q vddc vddc sg13_lv_pmos w=1u l=0.13u
xbn qn q 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends
xlow qlow vdd vddlow clocksource vbp vbc decision cm=0.1
xhigh qhigh vdd vddhigh clocksource vbp vbc decision cm=0.19

* INPUT REVERSED 250 PS AFTER THE EDGE
* The gates are driven stiffly, so that the reversal reaches the comparator through the followers
* alone.
.subckt reversal q vdd clocksource vbp vbc amplitude=1m cm=0.15
rclock clocksource clk 50
vp psource 0 pwl(0 {cm-0.005} 1.0015u {cm-0.005} 1.00155u {cm+amplitude/2} 1.00625u {cm+amplitude/2} 1.0063u {cm-amplitude/2}
+ 1.01125u {cm-amplitude/2} 1.0113u {cm+amplitude/2} 1.01625u {cm+amplitude/2} 1.0163u {cm-amplitude/2}
+ 1.02125u {cm-amplitude/2} 1.0213u {cm+amplitude/2})
vn nsource 0 pwl(0 {cm+0.005} 1.0015u {cm+0.005} 1.00155u {cm-amplitude/2} 1.00625u {cm-amplitude/2} 1.0063u {cm+amplitude/2}
+ 1.01125u {cm+amplitude/2} 1.0113u {cm-amplitude/2} 1.01625u {cm-amplitude/2} 1.0163u {cm+amplitude/2}
+ 1.02125u {cm+amplitude/2} 1.0213u {cm-amplitude/2})
rp psource gp 50
rn nsource gn 50
xfp gp inp dp vbp vbc vdd 0 follower size=1
xfn gn inn dn vbp vbc vdd 0 follower size=1
xcmp inp inn clk q qb vdd 0 comparator scale=0.5
xbp qn q vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn qn q 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends
xrev1 qrev1 vdd clocksource vbp vbc reversal amplitude=1m
xrev3 qrev3 vdd clocksource vbp vbc reversal amplitude=3m
xrev10 qrev10 vdd clocksource vbp vbc reversal amplitude=10m

.control
set num_threads=1
save v(vdd) v(qlow) v(qhigh) v(qrev1) v(qrev3) v(qrev10) v(xlow.clk) v(xhigh.clk)
+ v(xlow.inp) v(xlow.inn) v(xhigh.inp) v(xhigh.inn) i(vddlow) i(vddhigh)
tran 1p 1.026u 0 200p uic
let half = v(vdd)[length(time) - 1] / 2

* DECISION TIMES
* A missed crossing leaves a preset that reads as a decision of about 1 s.
let worst = 0
foreach edge 1 2 3 4
  let tstart = 1.0009u + $edge * 5n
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
* Peak excursion after edge 2 against the value just before the edge, on each input and on the
* difference, which is the part referred to the input. A failed measurement leaves the presets,
* which read as 2 V.
let kick = 0
foreach node xlow.inp xlow.inn xhigh.inp xhigh.inn
  let before = 1
  let lowest = -1
  let highest = 1
  meas tran before find v($node) at=1.01095u
  meas tran lowest min v($node) from=1.01095u to=1.0125u
  meas tran highest max v($node) from=1.01095u to=1.0125u
  let kick = max(kick, max(before - lowest, highest - before))
end
let kickdiff = 0
let lowdiff = v(xlow.inp) - v(xlow.inn)
let highdiff = v(xhigh.inp) - v(xhigh.inn)
foreach difference lowdiff highdiff
  let before = 1
  let lowest = -1
  let highest = 1
  meas tran before find $difference at=1.01095u
  meas tran lowest min $difference from=1.01095u to=1.0125u
  meas tran highest max $difference from=1.01095u to=1.0125u
  let kickdiff = max(kickdiff, max(before - lowest, highest - before))
end
let kickback_mv = kick * 1e3
let kickback_diff_mv = kickdiff * 1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"

* LATE REVERSAL
* The right answer is the input before the reversal, 1 at edges 1 and 3 and 0 at edges 2 and 4.
* A failed measurement leaves the preset of -1, which counts as an error.
foreach size 1 3 10
  let errors = 0
  foreach edge 1 2 3 4
    let tsample = 1.001u + $edge * 5n + 4.5n
    let qsample = -1
    meas tran qsample find v(qrev$size) at=$&tsample
    let expected = $edge % 2
    let errors = errors + abs((qsample gt half) - expected) + (qsample lt -0.5)
  end
  echo "reversal_{$size}mv_errors = $&errors"
end

* SUPPLY CURRENT
meas tran ilow avg i(vddlow) from=1.006025u to=1.026025u
meas tran ihigh avg i(vddhigh) from=1.006025u to=1.026025u
let supply_ua = max(-ilow, -ihigh) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
