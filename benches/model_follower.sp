follower transfer and noise at the bias of the integrator run
* stimulus.inc sets vbp and vbc to the bias lines' final values in the integrator run, so the DC
* sweep needs no start-up of the bias reference. Each load is the series island capacitance that
* the output drives in its transfer phase.
.include stimulus.inc
vsupply vdd 0 {vdd}
vgate gate 0 dc 0.05 ac 1
vbias vbp 0 {vbp}
vcascode vbc 0 {vbc}

* FOLLOWERS
xfirst gate out1 tap1 vbp vbc vdd 0 follower size=1
xsecond gate out2 drain2 vbp vbc vdd 0 follower size=0.5
xzero 0 zout zero vbp vbc vdd 0 follower size=0.25
xthr 0 outt tdrain vbp vbc vdd 0 follower size=0.25
cfirst out1 0 0.667p
csecond out2 0 0.2p

.control
set num_threads=1
set wr_vecnames
dc vgate -0.2 0.4 0.005
let first = v(out1)
let tap = v(tap1)
let second = v(out2)
wrdata transfer.txt first tap second
let threshold_out = v(outt)[0]
let zero_tap = v(zero)[0]
echo "threshold_output = $&threshold_out"
echo "zero_tap = $&zero_tap"
noise v(out1) vgate dec 20 1e6 1e11
setplot noise2
let first_noise = onoise_total
echo "first_noise = $&first_noise"
noise v(out2) vgate dec 20 1e6 1e11
setplot noise4
let second_noise = onoise_total
echo "second_noise = $&second_noise"
.endc
.end
