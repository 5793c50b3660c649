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
xsgx gate p1 x vss sg13_lv_nmos w=4u l=0.13u ng=2        ; 0.45 kohm at slow and cold, gm Rs about 1 at half the first follower's gm

* STATE
* The dummy takes back the channel charge of the switches that open onto x when p1 falls.
xc x vss cap_cmim w=18.25u l=18.25u                        ; C = 0.5 pF, four times each branch, against the strays of the plates
xsxd x p1b x vss sg13_lv_nmos w=3.5u l=0.13u               ; half of the 7 um that opens onto x
xip p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xshold x hold vss vss sg13_lv_nmos w=2u l=0.13u           ; parks the state on the threshold while calibrating

* FEEDBACK CAPACITOR
xcu y out cap_cmim w=15.76u l=15.76u                         ; Cu = 0.375 pF, three times a branch, so the island passes half of a branch's charge
xsy y p2a vss vss sg13_lv_nmos w=4u l=0.13u                ; island reset, carries Cu and C3, 0.13 ns at 0 V

* BRANCHES IN HALF UNITS
* Each branch capacitor is two half units, l and r, on either side of the array's centre, and
* each half has its own switches beneath it, so that a plate node stays inside its column. Widths
* are those of one half. Bottom plates are on the island side, as in the first integrator.

* INPUT FEEDFORWARD
* The input reaches the second integrator directly, so that the first state carries no signal
* and its leak does not move the ones-density.
xc3l a3l y cap_cmim w=6.435u l=6.435u                      ; 0.125 pF in two halves, as each branch
xs3il a3l p2 vin vss sg13_lv_nmos w=1u l=0.13u             ; 0.2 ns on the whole branch at 0.3 V
xs3xl a3l p1 x vss sg13_lv_nmos w=0.5u l=0.13u
xc3r a3r y cap_cmim w=6.435u l=6.435u
xs3ir a3r p2 vin vss sg13_lv_nmos w=1u l=0.13u
xs3xr a3r p1 x vss sg13_lv_nmos w=0.5u l=0.13u

* FIRST STATE
xc1l a1l b1l cap_cmim w=6.435u l=6.435u
xs1tl a1l p2 tap vss sg13_lv_nmos w=2.5u l=0.13u           ; the tap reaches 0.46 V at slow, 0.2 ns there
xs1zl b1l p2 zero vss sg13_lv_nmos w=1u l=0.13u
xs1yl b1l p1 y vss sg13_lv_nmos w=1u l=0.13u               ; the island reaches 0.34 V
xs1xl a1l p1 x vss sg13_lv_nmos w=0.5u l=0.13u
xc1r a1r b1r cap_cmim w=6.435u l=6.435u
xs1tr a1r p2 tap vss sg13_lv_nmos w=2.5u l=0.13u
xs1zr b1r p2 zero vss sg13_lv_nmos w=1u l=0.13u
xs1yr b1r p1 y vss sg13_lv_nmos w=1u l=0.13u
xs1xr a1r p1 x vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
xc2l a2l b2l cap_cmim w=6.435u l=6.435u
xs2vl b2l ra vref vss sg13_lv_nmos w=1u l=0.13u
xs2gl b2l rb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2al a2l p2 vss vss sg13_lv_nmos w=1u l=0.13u
xs2yl b2l p1 y vss sg13_lv_nmos w=1u l=0.13u
xs2xl a2l p1 x vss sg13_lv_nmos w=0.5u l=0.13u
xc2r a2r b2r cap_cmim w=6.435u l=6.435u
xs2vr b2r ra vref vss sg13_lv_nmos w=1u l=0.13u
xs2gr b2r rb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2ar a2r p2 vss vss sg13_lv_nmos w=1u l=0.13u
xs2yr b2r p1 y vss sg13_lv_nmos w=1u l=0.13u
xs2xr a2r p1 x vss sg13_lv_nmos w=0.5u l=0.13u
.ends
