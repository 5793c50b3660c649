current_design calibration

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CALIBRATION INPUT
# The replica comparator is strobed from the clk pin itself, ahead of the tree, so
# cal_pass's input delay counts from the source. It is strobed after the falling edge,
# so nothing changes before 2.5 ns; at slow it changed up to 3.93 ns after the edge over
# ten mismatch samples (design run of the calibration bench on commit 5096bd7), later near
# its threshold, so the maximum leaves about 0.5 ns beyond that. The calibration bench fails
# on a change outside this window. cal_pass meets one flip-flop.
set_input_delay -clock clk -min 2.5 [get_ports cal_pass]
set_input_delay -clock clk -max 4.5 [get_ports cal_pass]

# RESET
# rst_n only clears the reset synchronizer, which resynchronizes its release, so removal
# is not timed and the assertion is bounded to one period.
set_false_path -hold -from [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]

# OUTPUTS
# The bias DAC and the integrators' hold take code, cal_en, done and cal_fail as levels,
# so they only have to settle within the cycle that launched them.
set_output_delay -clock clk 0.0 [all_outputs]
