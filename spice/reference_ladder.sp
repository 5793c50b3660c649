.subckt reference_ladder vref vhalf vtrip vss
* LADDER, 50 KOHM FROM VREF
xr1 vref vtrip vss rppd w=0.5u l=9.6u                      ; 5 kohm, 0.1 vref
xr2 vtrip vhalf vss rppd w=0.5u l=38.4u                    ; 20 kohm, 0.4 vref
xr3 vhalf vss vss rppd w=0.5u l=48u                        ; 25 kohm, 0.5 vref

* DECOUPLING
xc1 vtrip vss cap_cmim w=25.8u l=25.8u                     ; 1 pF, both taps only feed follower gates
xc2 vhalf vss cap_cmim w=25.8u l=25.8u
.ends
