.subckt comparator inp inn clk q qb vdd vss scale=1 dummies=1
* INPUT PAIR
* scale = 1 is the size for a 2 mV offset. The calibration comparator runs at 0.5 and the loop
* comparator, whose offset the loop shapes away, at 0.2, to lighten the followers that drive them.
* The latch, the dummies and the SR latch scale with the pair, down to minimum widths, so that a
* small instance is as fast as the full one.
* Each side is ten repeated units rather than one device with many fingers. The kit draws
* length mismatch once per instance, and at L = 0.14 um one draw alone gives 2 mV of offset.
xinp0 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4   ; 15 um2 a side for the offset, short L for speed at -40 C
xinp1 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp2 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp3 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp4 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp5 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp6 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp7 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp8 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinp9 dp inp tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn0 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn1 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn2 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn3 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn4 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn5 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn6 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn7 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn8 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xinn9 dn inn tail vss sg13_lv_nmos w={10.8u*scale} l=0.14u ng=4
xtail tail clk vss vss sg13_lv_nmos w={40u*scale} l=0.13u ng={max(1,floor(8*scale+0.5))} ; a few tens of mV across it while the pair conducts

* LATCH
xlnp lp ln dp vss sg13_lv_nmos w={12u*scale} l=0.13u ng={max(1,floor(4*scale+0.5))}
xlnn ln lp dn vss sg13_lv_nmos w={12u*scale} l=0.13u ng={max(1,floor(4*scale+0.5))}
xlpp lp ln vdd vdd sg13_lv_pmos w={max(0.5u,4u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}      ; small, it loads lp and ln before it helps
xlpn ln lp vdd vdd sg13_lv_pmos w={max(0.5u,4u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}

* PRECHARGE
* Only lp and ln are precharged. The wide devices couple the clock edge into both nodes and
* lift them above vdd as evaluation starts, which keeps the latch out of its slow region at 1.08 V.
xrlp lp clk vdd vdd sg13_lv_pmos w={12u*scale} l=0.13u ng={max(1,floor(2*scale+0.5))}
xrln ln clk vdd vdd sg13_lv_pmos w={12u*scale} l=0.13u ng={max(1,floor(2*scale+0.5))}

* EQUALIZER
* dp and dn are charged only through the latch while clk is low, and the side that lost the last
* decision starts from ground later, so it was left up to 0.19 V apart at cold. That difference
* favoured the last decision by more than 20 mV at the input. The equalizer shorts them in reset.
xeq dp clk dn vdd sg13_lv_pmos w={max(0.5u,2u*scale)} l=0.13u

* KICKBACK COMPENSATION
* The dummies hold channel charge while clk is low and give it back as clk rises, while the input
* pair draws about as much from the inputs. The resistor delays the release to when the tail pulls down.
* An input whose follower gate floats while the comparator decides keeps whatever net charge it
* gets, so an instance on such a node sets dummies below 1 to bring that charge to about zero.
xrk clk ck vss rppd w=2u l={1.5u/(scale*dummies)}          ; about 200 ohm at scale 1, the same delay into the scaled dummies
xkp0 ck inp ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}                ; five units a side, three quarters of the pair's gate area
xkp1 ck inp ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkp2 ck inp ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkp3 ck inp ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkp4 ck inp ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkn0 ck inn ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkn1 ck inn ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkn2 ck inn ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkn3 ck inn ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}
xkn4 ck inn ck vss sg13_lv_nmos w={15u*scale*dummies} l=0.14u ng={max(1,floor(3*scale+0.5))}

* SR LATCH
* The transistor driven from lp or ln sits at the foot of its stack, so that both nodes carry the same
* channel charge whatever the stored bit. With the usual order the latch gave 13 mV of hysteresis.
xsn1 s1 lp vss vss sg13_lv_nmos w={max(0.5u,7.5u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}
xsn2 q qb s1 vss sg13_lv_nmos w={max(0.5u,3u*scale)} l=0.13u
xsp1 q lp vdd vdd sg13_lv_pmos w={max(1u,10u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}        ; q rises one gate after lp falls
xsp2 q qb vdd vdd sg13_lv_pmos w=0.35u l=0.13u            ; holds only, so it barely fights q falling
xrn1 r1 ln vss vss sg13_lv_nmos w={max(0.5u,7.5u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}
xrn2 qb q r1 vss sg13_lv_nmos w={max(0.5u,3u*scale)} l=0.13u
xrp1 qb ln vdd vdd sg13_lv_pmos w={max(1u,10u*scale)} l=0.13u ng={max(1,floor(2*scale+0.5))}
xrp2 qb q vdd vdd sg13_lv_pmos w=0.35u l=0.13u
.ends
