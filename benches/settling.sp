follower step responses after calibration, with the bit at 0 and at 1
.param tclock=1.0u period=5n
.param hold={6*period} wait={8*period}

.include benches/settling_steps.inc
.end
