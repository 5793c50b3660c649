.subckt reference_switch q qb p2 ra rb vdd vss
* ONE SIDE A CYCLE
* The gating phase is the late p2, which rises after the latch output has settled, so the
* reference branches never see the previous bit.
xna1 na p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna2 na q vdd vdd sg13_lv_pmos w=1u l=0.13u
xna3 na p2 ma vss sg13_lv_nmos w=1u l=0.13u
xna4 ma q vss vss sg13_lv_nmos w=1u l=0.13u
xia1 ra na vdd vdd sg13_lv_pmos w=4u l=0.13u               ; drives about 30 fF of switch gates
xia2 ra na vss vss sg13_lv_nmos w=2u l=0.13u

xnb1 nb p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb2 nb qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb3 nb p2 mb vss sg13_lv_nmos w=1u l=0.13u
xnb4 mb qb vss vss sg13_lv_nmos w=1u l=0.13u
xib1 rb nb vdd vdd sg13_lv_pmos w=4u l=0.13u
xib2 rb nb vss vss sg13_lv_nmos w=2u l=0.13u
.ends
