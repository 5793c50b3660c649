follower step responses after calibration at a 300 MHz clock, with the bit at 0 and at 1
.param tclock=1.0u period=3.3333n
.param hold={9*period} wait={12*period}

.include benches/settling_steps.inc
.end
