.subckt second_integrator vin tap x out outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd vss
* FOLLOWER
xfol gate out drain vbp vbc vdd vss follower size=0.5

* REFERENCE FOLLOWERS
* The zero follower copies the first follower's offset, so that tap minus zero is the first state.
* The threshold follower has its gate on ground, so that the second state is centred where its
* gate reset leaves it and its leak does not pull on the first state. The vhalf port is unused.
xzero vss zout zero vbp vbc vdd vss follower size=0.25
xthr vss outt tdrain vbp vbc vdd vss follower size=0.25

* GATE NODE
* Both resets are on p2a, which rises with p2, because p2d rises before the loop comparator has
* decided a small input.
xsgr gate p2a vss vss sg13_lv_nmos w=1u l=0.13u            ; minimum that settles the gate within p2
xsgx gate p1 x vss sg13_lv_nmos w=0.5u l=0.13u

* STATE
* The dummy takes back the channel charge of the switches that open onto x when p1 falls.
xc x vss cap_cmim w=12.9u l=12.9u                          ; C = 0.25 pF, twice each branch, so the gains are 0.125
xsxd x p1b x vss sg13_lv_nmos w=1.75u l=0.13u              ; half of the 3.5 um that opens onto x
xip p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xshold x hold vss vss sg13_lv_nmos w=2u l=0.13u           ; parks the state on the threshold while calibrating

* FEEDBACK CAPACITOR
xcu y out cap_cmim w=9.1u l=9.1u                           ; Cu = 0.125 pF
xsy y p2a vss vss sg13_lv_nmos w=2u l=0.13u                ; island reset, carries Cu and C3, 0.13 ns at 0 V

* INPUT FEEDFORWARD
* The input reaches the second integrator directly, so that the first state carries no signal
* and its leak does not move the ones-density.
* Bottom plates on the island side, as in the first integrator
xc3 a3 y cap_cmim w=9.1u l=9.1u                            ; 0.125 pF, each branch
xs3i a3 p2 vin vss sg13_lv_nmos w=2u l=0.13u               ; 0.2 ns on 0.125 pF at 0.3 V
xs3x a3 p1 x vss sg13_lv_nmos w=1u l=0.13u

* FIRST STATE
xc1 a1 b1 cap_cmim w=9.1u l=9.1u
xs1t a1 p2 tap vss sg13_lv_nmos w=5u l=0.13u               ; the tap reaches 0.46 V at slow, 0.2 ns there
xs1z b1 p2 zero vss sg13_lv_nmos w=2u l=0.13u
xs1y b1 p1 y vss sg13_lv_nmos w=2u l=0.13u                 ; the island reaches 0.34 V
xs1x a1 p1 x vss sg13_lv_nmos w=1u l=0.13u

* REFERENCE
xc2 a2 b2 cap_cmim w=9.1u l=9.1u
xs2v b2 ra vref vss sg13_lv_nmos w=2u l=0.13u
xs2g b2 rb vss vss sg13_lv_nmos w=1u l=0.13u
xs2a a2 p2 vss vss sg13_lv_nmos w=2u l=0.13u
xs2y b2 p1 y vss sg13_lv_nmos w=2u l=0.13u
xs2x a2 p1 x vss sg13_lv_nmos w=1u l=0.13u
.ends
