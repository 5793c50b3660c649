power of the calibration logic from vdd, clocked at 200 MHz after done
* The logic is the stock flow's routed netlist on the kit's cells, with its wire capacitance. cal_pass
* replays the replica's answers of a search whose smallest passing code is 9: every trial passes but
* the second (code 8), so done rises 48 cycles after rst_n and the code ends at 11, as at typical.
.param tclock=20n
.csparam tclock={tclock}
.csparam half={vdd/2}

* SUPPLY, CLOCK AND RESET
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.5
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clocksource clk 50
vreset resetsource 0 pwl(0 0 {tclock+17.5n} 0 {tclock+17.55n} {vdd})
rreset resetsource rst_n 50

* REPLICA ANSWER
* The second trial sets code 8 on the 12th rising edge after the release, and the logic registers
* cal_pass for its samples on the 17th to 20th, so cal_pass is low from just after the 13th edge to
* just after the 21st, changing while clk is low as the replica comparator's output does.
vpass passsource 0 pwl(0 {vdd} {tclock+82.5n} {vdd} {tclock+82.55n} 0 {tclock+122.5n} 0 {tclock+122.55n} {vdd})
rpass passsource cal_pass 50

* LOGIC
.include build/logic/calibration_logic.sp
xlogic clk rst_n cal_pass code4 code3 code2 code1 code0 cal_en done cal_fail vdd 0 calibration_logic

* LOADS
* The flow's constraints load every output with 10 fF.
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cloaden cal_en 0 10f
cloaddone done 0 10f
cloadfail cal_fail 0 10f

.control
set num_threads=1
save v(supply) i(vsupply) v(done) v(cal_fail) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p 405n 0 500p uic

* 20 CYCLES FROM 5 AFTER DONE
meas tran t_done when v(done)=0.6 rise=1
let power = -v(supply)*i(vsupply)
let from = t_done + 25n
let to = from + 100n
meas tran power_w avg power from=$&from to=$&to
let logic_mw = power_w * 1000
echo "logic_mw = $&logic_mw"

* SEARCH
meas tran search_w avg power from=$&tclock to=$&t_done
let logic_search_mw = search_w * 1000
echo "logic_search_mw = $&logic_search_mw"

* RESULT
meas tran code4_v find v(code4) at=$&to
meas tran code3_v find v(code3) at=$&to
meas tran code2_v find v(code2) at=$&to
meas tran code1_v find v(code1) at=$&to
meas tran code0_v find v(code0) at=$&to
meas tran cal_fail_v find v(cal_fail) at=$&to
let logic_code = 16*(code4_v gt half) + 8*(code3_v gt half) + 4*(code2_v gt half) + 2*(code1_v gt half) + (code0_v gt half)
let logic_cal_fail = cal_fail_v gt half
echo "logic_code = $&logic_code"
echo "logic_cal_fail = $&logic_cal_fail"
.endc
.end
