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
xd14p t14 t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd14n t14 t13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl14 t14 vss cparasitic c=1f
xd15p t15 t14 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd15n t15 t14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl15 t15 vss cparasitic c=1f
xd16p t16 t15 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd16n t16 t15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl16 t16 vss cparasitic c=1f
xd17p t17 t16 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd17n t17 t16 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl17 t17 vss cparasitic c=1f
xd18p t18 t17 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd18n t18 t17 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl18 t18 vss cparasitic c=1f
xd19p t19 t18 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd19n t19 t18 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl19 t19 vss cparasitic c=1f
xd20p t20 t19 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd20n t20 t19 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl20 t20 vss cparasitic c=1f
xd21p t21 t20 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd21n t21 t20 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl21 t21 vss cparasitic c=1f

* PHASES
* p1 rises 10 stages after clk rises and falls 6 after it falls. p2 falls 5 stages after clk
* rises and rises 13 after it falls, after pc, so that the bit has settled before it steers the
* reference branches. The early phases open 2 stages sooner, and p2d closes with p2 but opens
* 8 stages after it.
xg1p1 p1n t10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1p2 p1n t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1n1 p1n t10 g1m vss sg13_lv_nmos w=1u l=0.13u
xg1n2 g1m t6 vss vss sg13_lv_nmos w=1u l=0.13u
xo1p p1 p1n vdd vdd sg13_lv_pmos w=4u l=0.13u   ; drives about 50 fF of switch gates and wire
xo1n p1 p1n vss vss sg13_lv_nmos w=2u l=0.13u
xg1ap1 p1an t10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1ap2 p1an t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1an1 p1an t10 g1am vss sg13_lv_nmos w=1u l=0.13u
xg1an2 g1am t4 vss vss sg13_lv_nmos w=1u l=0.13u
xo1ap p1a p1an vdd vdd sg13_lv_pmos w=2u l=0.13u
xo1an p1a p1an vss vss sg13_lv_nmos w=1u l=0.13u
xg2p1 p2n t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2p2 p2n t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2n1 p2n t13 g2m vss sg13_lv_nmos w=1u l=0.13u
xg2n2 g2m t5 vss vss sg13_lv_nmos w=1u l=0.13u
xo2p p2 p2n vdd vdd sg13_lv_pmos w=4u l=0.13u
xo2n p2 p2n vss vss sg13_lv_nmos w=2u l=0.13u
xg2ap1 p2an t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2ap2 p2an t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2an1 p2an t13 g2am vss sg13_lv_nmos w=1u l=0.13u
xg2an2 g2am t3 vss vss sg13_lv_nmos w=1u l=0.13u
xo2ap p2a p2an vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2an p2a p2an vss vss sg13_lv_nmos w=1u l=0.13u
xg2dp1 p2dn t21 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2dp2 p2dn t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2dn1 p2dn t21 g2dm vss sg13_lv_nmos w=1u l=0.13u
xg2dn2 g2dm t5 vss vss sg13_lv_nmos w=1u l=0.13u
xo2dp p2d p2dn vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2dn p2d p2dn vss vss sg13_lv_nmos w=1u l=0.13u

* COMPARATOR CLOCK
* pc rises 8 stages after clk falls, once p1 has opened, because the comparators kick their
* inputs by up to 0.2 V as they start to evaluate; with p1 still closed that kick reached the
* second state through the follower. It falls as soon as clk rises.
xgcp1 pcm t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgcp2 pcnr t8 pcm vdd sg13_lv_pmos w=2u l=0.13u
xgcn1 pcnr t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgcn2 pcnr t8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p pcn pcnr vdd vdd sg13_lv_pmos w=4u l=0.13u
xc1n pcn pcnr vss vss sg13_lv_nmos w=2u l=0.13u
xocp pc pcn vdd vdd sg13_lv_pmos w=16u l=0.13u   ; two comparator clock inputs
xocn pc pcn vss vss sg13_lv_nmos w=8u l=0.13u
.ends
