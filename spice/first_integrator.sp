.subckt first_integrator vin x out tap p1 p1a p2 sel_a sel_b hold vref vbp vbc vdd vss
* FOLLOWER
xfol gate out tap vbp vbc vdd vss follower size=1

* GATE NODE
xsgr gate p1 vss vss sg13_lv_nmos w=1u l=0.13u           ; reset to ground, minimum size because its drain is leak
xsgx gate p2 x vss sg13_lv_nmos w=1u l=0.13u               ; joins the state, carries only gate charge

* STATE
* The dummy takes back the channel charge that the four switches on x release when p2 falls.
* Only one of the two reference branches is on in a cycle, so it is sized for 1 + 3 + 3 um.
xsxd x p2b x vss sg13_lv_nmos w=3.5u l=0.13u               ; half of the 7 um that opens onto x
xip p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc x vss cap_cmim w=21.05u l=21.05u                        ; C = 0.667 pF, so Cu C1 / (C (Cu + C1 + C2)) = 0.5
xshold x hold vss vss sg13_lv_nmos w=4u l=0.13u            ; holds the state at zero against the transfers while calibrating

* FEEDBACK CAPACITOR
xcu y out cap_cmim w=25.8u l=25.8u                         ; Cu = 1 pF, bottom plate on the driven output
xsy y p1a vss vss sg13_lv_nmos w=6u l=0.13u                ; island reset, carries Cu and C1

* INPUT BRANCH
* The plate switches are a compromise. Each micrometre on a1 or a2 adds about 0.15 % of leak and
* releases its channel charge into x, while the 200 ohm source alone gives 0.2 ns on C1.
* Every branch capacitor has its bottom plate on the island side, which is reset each cycle. The
* Metal5 plate's stray on a node that joins x would carry away charge of the state every cycle.
xc1 a1 y cap_cmim w=25.8u l=25.8u                          ; C1 = 1 pF
xs1i a1 p1 vin vss sg13_lv_nmos w=8u l=0.13u               ; 0.4 kohm at 0.3 V, slow and cold
xs1x a1 p2 x vss sg13_lv_nmos w=3u l=0.13u                 ; 0.6 kohm at the highest state, 0.2 V

* REFERENCE BRANCH, CHARGED TO VREF
xc2a a2a b2a cap_cmim w=25.8u l=25.8u                      ; C2 = 1 pF, used when the bit is 1
xs2av b2a p1 vref vss sg13_lv_nmos w=8u l=0.13u            ; as the input switch
xs2ag a2a p1 vss vss sg13_lv_nmos w=4u l=0.13u             ; 0.27 kohm at 0 V
xs2ay b2a sel_a y vss sg13_lv_nmos w=3u l=0.13u            ; as the state switches
xs2ax a2a sel_a x vss sg13_lv_nmos w=3u l=0.13u

* REFERENCE BRANCH, EMPTY
xc2b a2b b2b cap_cmim w=25.8u l=25.8u                      ; matched to C2, keeps the island the same size when the bit is 0
xs2bv b2b p1 vss vss sg13_lv_nmos w=4u l=0.13u
xs2bg a2b p1 vss vss sg13_lv_nmos w=4u l=0.13u
xs2by b2b sel_b y vss sg13_lv_nmos w=3u l=0.13u
xs2bx a2b sel_b x vss sg13_lv_nmos w=3u l=0.13u
.ends
