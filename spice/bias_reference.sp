.subckt bias_reference iout vdd vss
* GM-SETTING PAIR
xp1 gate gate vdd vdd sg13_lv_pmos w=48u l=1u ng=4             ; 0.2 uA/um, weak to moderate inversion, so the current runs near PTAT
xp2 mirror gate source source sg13_lv_pmos w=192u l=1u ng=16   ; K = 4 from the same 12 um fingers, n-well on its own source
xr1 vdd source vss rppd w=1u l=26u                             ; about 7 kohm sets gm of xp1 to about 1/(5 kohm)

* NMOS MIRROR
xn1 gate mirror vss vss sg13_lv_nmos w=8u l=8u ng=4             ; long L because its drain follows vdd, about 3% per 100 mV
xn2 mirror mirror vss vss sg13_lv_nmos w=8u l=8u ng=4           ; same as xn1

* OUTPUT
xp3 iout gate vdd vdd sg13_lv_pmos w=48u l=1u ng=4              ; copy of xp1, 1:1

* START-UP
xs1 gate kick vss vss sg13_lv_nmos w=1u l=0.5u                  ; pulls the gate down while the core is off
xs2 kick mirror vss vss sg13_lv_nmos w=2u l=1u                  ; holds kick near 0 V once the mirror runs
xs3 kick vss vdd vdd sg13_lv_pmos w=0.3u l=20u                  ; weak pull-up, about 0.5 uA that flows for good

* WIRE ESTIMATES
xw1 iout vss cparasitic c=15f                                   ; about 100 um of Metal2 to the bias DAC
xw2 gate vss cparasitic c=5f                                    ; gate line across xp1, xp2 and xp3
.ends
