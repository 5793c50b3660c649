calibration logic through d_cosim, stand-in passing from code 0
.param vdd=1.2
.param threshold=0
.include tests/cases/cosim_common.inc
.end
