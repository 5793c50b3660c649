.subckt modulator vin vref clk bit cal_pass code0 code1 code2 code3 code4 cal_en vdd vss
* BIAS
xref iref vdd vss bias_reference
xdac iref code0 code1 code2 code3 code4 vbp vbc vdd vss bias_dac
xlad vref vhalf vtrip vss reference_ladder

* CLOCKING
xphase clk p1 p1a p2 p2a p2d pc vdd vss phase_generator

* LOOP
xint1 vin x1 out1 tap1 p1 p1a p2 ra rb hold vref vbp vbc vdd vss first_integrator
xint2 vin tap1 x2 out2 outt p1 p2 p2a p2d ra rb hold vref vhalf vbp vbc vdd vss second_integrator
xcmp out2 outt pc q qb vdd vss comparator scale=0.2 dummies=0.8   ; out2 floats at pc, no net kick onto it
xdacsw q qb p2d ra rb vdd vss reference_switch

* CALIBRATION
xrep outr outtr p1 p2 p2a cal_en vref vhalf vbp vbc vdd vss replica
xcal outr outtr pc cq cqb vdd vss comparator scale=0.5

* CONTROL AND OUTPUT BUFFERS
xh1 holdb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xh2 holdb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xh3 hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xh4 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1 bitb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2 bitb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3 bit bitb vdd vdd sg13_lv_pmos w=4u l=0.13u              ; drives the port and the logic input
xb4 bit bitb vss vss sg13_lv_nmos w=2u l=0.13u
xp1 passb cq vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 passb cq vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 cal_pass passb vdd vdd sg13_lv_pmos w=4u l=0.13u
xp4 cal_pass passb vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
xw1 p1 vss cparasitic c=20f                                ; phase lines, about 150 um of Metal3 each
xw2 p2 vss cparasitic c=20f
xw3 p1a vss cparasitic c=10f
xw4 p2a vss cparasitic c=10f
xw5 p2d vss cparasitic c=10f
xw6 pc vss cparasitic c=10f
xw7 tap1 vss cparasitic c=5f                               ; first follower drain to the second integrator
xw8 out2 vss cparasitic c=3f
xw9 vbp vss cparasitic c=10f
.ends
