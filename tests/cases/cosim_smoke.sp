calibration logic through d_cosim, stand-in passing from code 11
.param vdd=1.2
.param threshold=11
.include tests/cases/cosim_common.inc
.end
