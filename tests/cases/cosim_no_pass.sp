calibration logic through d_cosim, stand-in failing at every code
.param vdd=1.2
.param threshold=32
.include tests/cases/cosim_common.inc
.end
