bias reference start-up from 0 V on a 1 us supply ramp
.include spice/bias_reference.sp

* SUPPLY
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1

* REFERENCE AND ITS LOAD
xdut iout vdd 0 bias_reference
vmeas iout load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u   ; input diode of the bias DAC

.control
set num_threads=1
* Every node starts at 0 V, so no operating point is solved first.
tran 1n 3u uic
let bias_ua = i(vmeas)[length(time) - 1] * 1e6
echo "bias_ua = $&bias_ua"
.endc
.end
