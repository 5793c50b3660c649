calibration after a power-up from 0 V, then a sweep of the codes below its result on the same circuit
* After done, the sweep logic keeps cal_en high and drives the code itself, so that the sweep runs
* on the same replica, comparator, DAC and bias lines as the search. This deck therefore wires the
* modulator and its logic itself instead of including the common testbench.
.param u=0 tclock=1.0u

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vrefsource refsource 0 pwl(0 0 100n 0.3)
rref refsource vref 50
vinsource insource 0 {u}
rin insource vin 200

* CLOCK AND RESET
vclock clocksource 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clocksource clk 50
vreset rst_n 0 pwl(0 0 {tclock+20n} 0 {tclock+20.05n} {vdd})

* MODULATOR
.include spice/modulator.sp
xdut vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd 0 modulator

* CALIBRATION LOGIC AND SWEEP
.include build/cosim/calibration_sweep_cosim.inc
alogicin [cal_pass rst_n clk] [cal_pass_d rst_n_d clk_d] to_digital
alogic [cal_pass_d rst_n_d clk_d] [finished_d sweeping_d cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d
+ result4_d result3_d result2_d result1_d result0_d] calibration_sweep_logic
alogicout [finished_d sweeping_d cal_fail_d done_d cal_en_d code4_d code3_d code2_d code1_d code0_d
+ result4_d result3_d result2_d result1_d result0_d] [finished sweeping cal_fail done cal_en code4 code3 code2 code1 code0
+ result4 result3 result2 result1 result0] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
set wr_vecnames
save v(clk) v(rst_n) v(vdd) v(done) v(cal_fail) v(cal_pass) v(sweeping) v(finished) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(result0) v(result1) v(result2) v(result3) v(result4)

* The run ends once the sweep has finished. The stop time allows ten swept codes after a search of
* 48 cycles, so that only a search that ended far too low is cut short.
stop when v(finished) > 0.6
tran 100p 1.67u 0 500p uic

* SEARCH
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let cycles = ceil((t_done - t_release) / 5n)
echo "cycles = $&cycles"

* SWEEP
let clock = v(clk)
let pass = v(cal_pass)
let done = v(done)
let fail = v(cal_fail)
let sweeping = v(sweeping)
let code = 16*(v(code4) gt 0.6) + 8*(v(code3) gt 0.6) + 4*(v(code2) gt 0.6) + 2*(v(code1) gt 0.6) + (v(code0) gt 0.6)
let result = 16*(v(result4) gt 0.6) + 8*(v(result3) gt 0.6) + 4*(v(result2) gt 0.6) + 2*(v(result1) gt 0.6) + (v(result0) gt 0.6)
* cal_pass's changes after each rising clk edge, read at half the supply, against the flow's
* input delay of cal_pass
let supply = v(vdd)
let release = v(rst_n)
wrdata sweep.txt clock pass done fail sweeping code result supply release
.endc
.end
