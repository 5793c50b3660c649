.subckt second_integrator vin tap x out outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd vss
* FOLLOWER
xfol gate out drain vbp vbc vdd vss follower size=0.5

* REFERENCE FOLLOWERS
* The zero follower copies the first follower's offset, so that tap minus zero is the first state.
* The threshold follower puts the comparator threshold at half the reference.
xzero vss zout zero vbp vbc vdd vss follower size=0.25
xthr vhalf outt tdrain vbp vbc vdd vss follower size=0.25
xct outt vss cap_cmim w=18.3u l=18.3u                      ; 0.5 pF on each comparator input, so that its kick is common to both
xco out vss cap_cmim w=18.3u l=18.3u

* GATE NODE
xsgr gate p2d vss vss sg13_lv_nmos w=0.5u l=0.13u          ; late reset, the comparator input holds while it decides
xsgx gate p1 x vss sg13_lv_nmos w=0.5u l=0.13u
xwg gate vss cparasitic c=1f

* STATE
* The dummy takes back the channel charge of the four switches that open onto x when p1 falls.
xc x vss cap_cmim w=9.1u l=9.1u                            ; C = 0.125 pF, half of each input capacitor
xsxd x p1b x vss sg13_lv_nmos w=1u l=0.13u
xip p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xshold x hold vss vss sg13_lv_nmos w=2u l=0.13u            ; holds the state at zero against the transfers while calibrating
xwx x vss cparasitic c=2f

* FEEDBACK CAPACITOR
xcu y out cap_cmim w=12.9u l=12.9u                         ; Cu = 0.25 pF
xsy y p2a vss vss sg13_lv_nmos w=1u l=0.13u

* INPUT FEEDFORWARD
* The input reaches the second integrator directly, so that the first state carries no signal
* and its leak does not move the ones-density.
xc3 y a3 cap_cmim w=12.9u l=12.9u
xs3i a3 p2 vin vss sg13_lv_nmos w=1u l=0.13u
xs3x a3 p1 x vss sg13_lv_nmos w=0.5u l=0.13u

* FIRST STATE
xc1 b1 a1 cap_cmim w=12.9u l=12.9u
xs1t a1 p2 tap vss sg13_lv_nmos w=1u l=0.13u               ; first follower drain, one Vgs below its output
xs1z b1 p2 zero vss sg13_lv_nmos w=1u l=0.13u
xs1y b1 p1 y vss sg13_lv_nmos w=0.5u l=0.13u
xs1x a1 p1 x vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
xc2 b2 a2 cap_cmim w=12.9u l=12.9u
xs2v b2 ra vref vss sg13_lv_nmos w=1u l=0.13u
xs2g b2 rb vss vss sg13_lv_nmos w=1u l=0.13u
xs2a a2 p2 vss vss sg13_lv_nmos w=1u l=0.13u
xs2y b2 p1 y vss sg13_lv_nmos w=0.5u l=0.13u
xs2x a2 p1 x vss sg13_lv_nmos w=0.5u l=0.13u
.ends
