phase generator timing at 200 MHz into its switch and comparator loads
.include spice/comparator.sp
.include spice/phase_generator.sp

* SUPPLIES
* The comparators on pc have their own supply, so that vdd carries the phase generator alone.
vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clocksource clk 50

* PHASE GENERATOR AND ITS LOADS
* The cross-coupled NORs need a hint for the operating point at -40 C. It matches clk low.
xdut clk p1 p1a p2 p2a p2d pc vdd 0 phase_generator
.nodeset v(p1)=0 v(p2)={vdd}
xl1 p1 0 cap_cmim w=11.55u l=11.55u                      ; 200 fF of switch gates
xl1a p1a 0 cap_cmim w=11.55u l=11.55u
xl2 p2 0 cap_cmim w=11.55u l=11.55u
xl2a p2a 0 cap_cmim w=11.55u l=11.55u
xl2d p2d 0 cap_cmim w=4.47u l=4.47u                        ; 30 fF, reference switch gates and one gate reset
xwpc pc 0 cparasitic c=10f                               ; pc line
vin1 in1 0 0.78
vin2 in2 0 0.77
xcmp1 in1 in2 pc q1 qb1 vddload 0 comparator
xcmp2 in2 in1 pc q2 qb2 vddload 0 comparator

.control
set num_threads=1
tran 1p 17.5n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10

* EVENTS
* The cycle starts at the clk rise near 11 ns, and each event is searched from the one before it.
let tclk = -1
meas tran tclk when v(clk)=$&half rise=1 from=10.5n
foreach name tp2f tp2af tp2df tp1r tp1ar tpcr tp1f tp1af tp2r tp2dr tp2next
  let $name = -1
end
meas tran tp2f when v(p2)=$&half fall=1 from=$&tclk
meas tran tp2af when v(p2a)=$&half fall=1 from=$&tclk
meas tran tp2df when v(p2d)=$&half fall=1 from=$&tclk
meas tran tp1r when v(p1)=$&half rise=1 from=$&tclk
meas tran tp1ar when v(p1a)=$&half rise=1 from=$&tclk
meas tran tpcr when v(pc)=$&half rise=1 from=$&tclk
meas tran tp1f when v(p1)=$&half fall=1 from=$&tp1r
meas tran tp1af when v(p1a)=$&half fall=1 from=$&tp1ar
meas tran tp2r when v(p2)=$&half rise=1 from=$&tp1af
meas tran tp2dr when v(p2d)=$&half rise=1 from=$&tp1af
meas tran tp2next when v(p2)=$&half fall=1 from=$&tp2r

* TIMING
* A missed crossing leaves its preset of -1 s. Then no timing figure is printed, so that the
* check finds them missing rather than reading a difference of presets.
let found = (tclk gt 0)
foreach name tp2f tp2af tp2df tp1r tp1ar tpcr tp1f tp1af tp2r tp2dr tp2next
  let found = found * ($name gt 0)
end
if found
  let gap12_ps = (tp1r - tp2f) * 1e12
  let gap21_ps = (tp2r - tp1f) * 1e12
  let early1_ps = (tp1f - tp1af) * 1e12
  let early2_ps = (tp2f - tp2af) * 1e12
  let pc_after_p1_ps = (tpcr - tp1r) * 1e12
  let p2_after_pc_ps = (tp2r - tpcr) * 1e12
  let p2d_after_pc_ps = (tp2dr - tpcr) * 1e12
  let p2d_lead_ps = (tp2f - tp2df) * 1e12
  let p1_width_ns = (tp1f - tp1r) * 1e9
  let p2_width_ns = (tp2next - tp2r) * 1e9
  echo "gap12_ps = $&gap12_ps"
  echo "gap21_ps = $&gap21_ps"
  echo "early1_ps = $&early1_ps"
  echo "early2_ps = $&early2_ps"
  echo "pc_after_p1_ps = $&pc_after_p1_ps"
  echo "p2_after_pc_ps = $&p2_after_pc_ps"
  echo "p2d_after_pc_ps = $&p2d_after_pc_ps"
  echo "p2d_lead_ps = $&p2d_lead_ps"
  echo "p1_width_ns = $&p1_width_ns"
  echo "p2_width_ns = $&p2_width_ns"
else
  echo "a phase edge is missing, no timing figures"
end

* EDGES
* Worst 10 to 90 % time of the six outputs. A missed edge reads as 1 s.
let worst = 0
foreach phase p1 p1a p2 p2a p2d pc
  let trise = 1
  let tfall = 1
  meas tran trise trig v($phase) val=$&low rise=1 from=$&tclk targ v($phase) val=$&high rise=1 from=$&tclk
  meas tran tfall trig v($phase) val=$&high fall=1 from=$&tclk targ v($phase) val=$&low fall=1 from=$&tclk
  let worst = max(worst, max(trise, tfall))
end
let edge_ps = worst * 1e12
echo "edge_ps = $&edge_ps"

* SUPPLY CURRENT
let tend = tclk + 5n
meas tran isupply avg i(vdd) from=$&tclk to=$&tend
let supply_ua = -isupply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
