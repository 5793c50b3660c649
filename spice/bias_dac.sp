.subckt bias_dac iref code0 code1 code2 code3 code4 vbp vbc vdd vss
* REFERENCE MIRROR
xmin iref iref vss vss sg13_lv_nmos w=22.6u l=0.5u ng=2       ; 10 uA diode, wider to undo the gain of the cascoded line diode at typical

* BASE AND SINKS
* The top bit carries 24 steps instead of 16, so codes 16 to 31 reach about a fifth more current than a
* binary DAC while codes 0 to 15 keep their current. The cold corner calibrates above 16 because
* the reference gives two thirds of its typical current there; typical and fast stay below 16.
* Code 16 lies nine steps above code 15, so a corner that needs just over code 15 ends well above it.
xmb0 vbp iref vss vss sg13_lv_nmos w=60u l=0.5u ng=6          ; base 27 uA, the smallest follower bias
xmw0 s0 iref vss vss sg13_lv_nmos w=4.8u l=0.5u ng=1          ; 2.1 uA, one code step is about 14 uA at the first follower
xmw1 s1 iref vss vss sg13_lv_nmos w=9.6u l=0.5u ng=1
xmw2 s2 iref vss vss sg13_lv_nmos w=19.2u l=0.5u ng=2
xmw3 s3 iref vss vss sg13_lv_nmos w=38.4u l=0.5u ng=4
xmw4 s4 iref vss vss sg13_lv_nmos w=115.2u l=0.5u ng=12       ; 24 steps

* BIT SWITCHES
xms0 vbp bit0 s0 vss sg13_lv_nmos w=1u l=0.13u
xms1 vbp bit1 s1 vss sg13_lv_nmos w=2u l=0.13u
xms2 vbp bit2 s2 vss sg13_lv_nmos w=4u l=0.13u
xms3 vbp bit3 s3 vss sg13_lv_nmos w=8u l=0.13u
xms4 vbp bit4 s4 vss sg13_lv_nmos w=24u l=0.13u

* CODE BUFFERS
xbp0 nb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn0 nb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp0 bit0 nb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn0 bit0 nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 nb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 nb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp1 bit1 nb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn1 bit1 nb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 nb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 nb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp2 bit2 nb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn2 bit2 nb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp3 nb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn3 nb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp3 bit3 nb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn3 bit3 nb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp4 nb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn4 nb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp4 bit4 nb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn4 bit4 nb4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* LINE DIODE
* The diode runs at a fifth of the first follower's current rather than a twentieth, because its
* 1/gm alone charges every source gate and local decoupling capacitor on vbp after a code step.
* It is cascoded from vbc like the follower sources. A plain diode sat at 0.5 to 0.6 V while the
* sources keep only 0.1 to 0.15 V at 1.08 V, so the followers ran a quarter low at cold.
xmd dtail vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4          ; one fifth of the follower source
xmdc vbp vbc dtail vdd sg13_lv_pmos w=24u l=0.5u ng=2         ; one fifth of the follower cascode, same Vsd on xmd as on the sources

* CASCODE GATE
xmcp copy vbp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1           ; a quarter of the diode current
xmcn copy copy vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmcs vbc copy vss vss sg13_lv_nmos w=16u l=0.5u ng=4          ; four times the copy, the diode current again
xmcd vbc vbc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2            ; three times the current density of the cascodes
.ends
