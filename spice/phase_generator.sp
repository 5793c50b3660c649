.subckt phase_generator clk p1 p1a p2 p2a p2d pc vdd vss
* CLOCK INPUT
xin0p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xin0n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xin1p t0 clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xin1n t0 clkb vss vss sg13_lv_nmos w=1u l=0.13u

* DELAY LINE
* Every phase is the AND of two taps of this one line, through the same two gates, so the gaps
* between phases scale together over the corners. Even taps follow clk, odd taps invert it.
* One stage is about 35 ps at typical.
xd1p t1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1n t1 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl1 t1 vss cparasitic c=1f                              ; sets the delay per stage
xd2p t2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n t2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl2 t2 vss cparasitic c=1f
xd3p t3 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n t3 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl3 t3 vss cparasitic c=1f
xd4p t4 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4n t4 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl4 t4 vss cparasitic c=1f
xd5p t5 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd5n t5 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl5 t5 vss cparasitic c=1f
xd6p t6 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd6n t6 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl6 t6 vss cparasitic c=1f
xd7p t7 t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd7n t7 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl7 t7 vss cparasitic c=1f
xd8p t8 t7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd8n t8 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl8 t8 vss cparasitic c=1f
xd9p t9 t8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd9n t9 t8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl9 t9 vss cparasitic c=1f
xd10p t10 t9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd10n t10 t9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl10 t10 vss cparasitic c=1f
xd11p t11 t10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd11n t11 t10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl11 t11 vss cparasitic c=1f
xd12p t12 t11 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd12n t12 t11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl12 t12 vss cparasitic c=1f
xd13p t13 t12 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd13n t13 t12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl13 t13 vss cparasitic c=1f

* PHASES
* p1 rises 8 stages after clk rises and falls with t0. p2 rises 13 stages after clk falls and
* falls 5 after it rises. p1a falls ahead of p1 by the input buffer and p2a 2 stages ahead of p2.
* p2d gates the bit onto the reference branches, so it rises 4 stages ahead of p2, once the loop
* comparator has decided, and falls with p2.
xg1p1 p1n t8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1p2 p1n t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1n1 p1n t8 g1m vss sg13_lv_nmos w=1u l=0.13u
xg1n2 g1m t0 vss vss sg13_lv_nmos w=1u l=0.13u
xo1p p1 p1n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; about 200 fF of switch gates and wire
xo1n p1 p1n vss vss sg13_lv_nmos w=4u l=0.13u
xg1ap1 p1an t8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1ap2 p1an clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1an1 p1an t8 g1am vss sg13_lv_nmos w=1u l=0.13u
xg1an2 g1am clk vss vss sg13_lv_nmos w=1u l=0.13u
xo1ap p1a p1an vdd vdd sg13_lv_pmos w=4u l=0.13u
xo1an p1a p1an vss vss sg13_lv_nmos w=2u l=0.13u
xg2p1 p2n t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2p2 p2n t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2n1 p2n t13 g2m vss sg13_lv_nmos w=1u l=0.13u
xg2n2 g2m t5 vss vss sg13_lv_nmos w=1u l=0.13u
xo2p p2 p2n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xo2n p2 p2n vss vss sg13_lv_nmos w=4u l=0.13u
xg2ap1 p2an t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2ap2 p2an t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2an1 p2an t13 g2am vss sg13_lv_nmos w=1u l=0.13u
xg2an2 g2am t3 vss vss sg13_lv_nmos w=1u l=0.13u
xo2ap p2a p2an vdd vdd sg13_lv_pmos w=4u l=0.13u
xo2an p2a p2an vss vss sg13_lv_nmos w=2u l=0.13u
xg2dp1 p2dn t9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2dp2 p2dn t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2dn1 p2dn t9 g2dm vss sg13_lv_nmos w=1u l=0.13u
xg2dn2 g2dm t5 vss vss sg13_lv_nmos w=1u l=0.13u
xo2dp p2d p2dn vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2dn p2d p2dn vss vss sg13_lv_nmos w=1u l=0.13u

* COMPARATOR CLOCK
* pc rises 2 stages after clk falls, once p1 has opened, because the comparators kick their
* inputs by up to 0.2 V as they start to evaluate; with p1 still closed that kick reached the
* second state through the follower. It falls when p2 rises.
xgcp1 pcm t13 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgcp2 pcnr t2 pcm vdd sg13_lv_pmos w=2u l=0.13u
xgcn1 pcnr t13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgcn2 pcnr t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p pcn pcnr vdd vdd sg13_lv_pmos w=4u l=0.13u
xc1n pcn pcnr vss vss sg13_lv_nmos w=2u l=0.13u
xocp pc pcn vdd vdd sg13_lv_pmos w=16u l=0.13u   ; two comparator clock inputs
xocn pc pcn vss vss sg13_lv_nmos w=8u l=0.13u
.ends
