.subckt first_integrator vin x out tap p1 p1a p2 sel_a sel_b hold vref vbp vbc vdd vss
* FOLLOWER
xfol gate out tap vbp vbc vdd vss follower size=1

* GATE NODE
* The join switch has two fingers, so the gate node is their shared middle diffusion and carries
* half of the switch's junction, which leaks as the reset does.
xsgr gate p1 vss vss sg13_lv_nmos w=1u l=0.13u           ; reset to ground, minimum size because its drain is leak
xsgx gate p2 x vss sg13_lv_nmos w=8u l=0.13u ng=2          ; 0.23 kohm at slow and cold, gm Rs about 1 with the follower's 4.5 mS

* STATE
* The dummy takes back the channel charge that the four switches on x release when p2 falls.
* Only one of the two reference branches is on in a cycle, so it is sized for 8 + 3 + 3 um.
xsxd x p2b x vss sg13_lv_nmos w=7u l=0.13u                 ; half of the 14 um that opens onto x
xip p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc x vss cap_cmim w=21.05u l=21.05u                        ; C = 0.667 pF, so Cu C1 / (C (Cu + C1 + C2)) = 0.5
xshold x hold vss vss sg13_lv_nmos w=4u l=0.13u            ; holds the state at zero against the transfers while calibrating

* FEEDBACK CAPACITOR
xcu y out cap_cmim w=25.8u l=25.8u                         ; Cu = 1 pF, bottom plate on the driven output
xsy y p1a vss vss sg13_lv_nmos w=6u l=0.13u                ; island reset, carries Cu and C1

* BRANCHES IN HALF UNITS
* Each branch capacitor is two half units, l and r, drawn on either side of the array's centre,
* and each half has its own switches beneath it. A plate node then stays inside its column, because
* the stray of a plate that is reset each cycle takes charge of the state away when it joins x.
* The switch widths below are those of one half.
* Every branch capacitor has its bottom plate on the island side, which is reset each cycle.

* INPUT BRANCH
* Each micrometre of switch on a1 or a2 adds about 0.15 % of leak and releases its channel charge
* into x, while the 200 ohm source alone gives 0.2 ns on C1.
xc1l a1l y cap_cmim w=18.245u l=18.245u                    ; C1 = 1 pF in two halves
xs1il a1l p1 vin vss sg13_lv_nmos w=4u l=0.13u             ; 0.4 kohm for the whole branch at 0.3 V, slow and cold
xs1xl a1l p2 x vss sg13_lv_nmos w=1.5u l=0.13u             ; 0.6 kohm for the whole branch at the highest state, 0.2 V
xc1r a1r y cap_cmim w=18.245u l=18.245u
xs1ir a1r p1 vin vss sg13_lv_nmos w=4u l=0.13u
xs1xr a1r p2 x vss sg13_lv_nmos w=1.5u l=0.13u

* REFERENCE BRANCH, CHARGED TO VREF
xc2al a2al b2al cap_cmim w=18.245u l=18.245u               ; C2 = 1 pF in two halves, used when the bit is 1
xs2avl b2al p1 vref vss sg13_lv_nmos w=4u l=0.13u          ; as the input switch
xs2agl a2al p1 vss vss sg13_lv_nmos w=2u l=0.13u           ; 0.27 kohm for the whole branch at 0 V
xs2ayl b2al sel_a y vss sg13_lv_nmos w=1.5u l=0.13u        ; as the state switches
xs2axl a2al sel_a x vss sg13_lv_nmos w=1.5u l=0.13u
xc2ar a2ar b2ar cap_cmim w=18.245u l=18.245u
xs2avr b2ar p1 vref vss sg13_lv_nmos w=4u l=0.13u
xs2agr a2ar p1 vss vss sg13_lv_nmos w=2u l=0.13u
xs2ayr b2ar sel_a y vss sg13_lv_nmos w=1.5u l=0.13u
xs2axr a2ar sel_a x vss sg13_lv_nmos w=1.5u l=0.13u

* REFERENCE BRANCH, EMPTY
xc2bl a2bl b2bl cap_cmim w=18.245u l=18.245u               ; matched to C2, keeps the island the same size when the bit is 0
xs2bvl b2bl p1 vss vss sg13_lv_nmos w=2u l=0.13u
xs2bgl a2bl p1 vss vss sg13_lv_nmos w=2u l=0.13u
xs2byl b2bl sel_b y vss sg13_lv_nmos w=1.5u l=0.13u
xs2bxl a2bl sel_b x vss sg13_lv_nmos w=1.5u l=0.13u
xc2br a2br b2br cap_cmim w=18.245u l=18.245u
xs2bvr b2br p1 vss vss sg13_lv_nmos w=2u l=0.13u
xs2bgr a2br p1 vss vss sg13_lv_nmos w=2u l=0.13u
xs2byr b2br sel_b y vss sg13_lv_nmos w=1.5u l=0.13u
xs2bxr a2br sel_b x vss sg13_lv_nmos w=1.5u l=0.13u
.ends
