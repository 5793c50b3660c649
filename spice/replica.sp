.subckt replica out outt p1 p2 p2a cal_en vref vtrip vbp vbc vdd vss
* ENABLE
* Off outside calibration: the source gates are pulled to vdd, which also stops the level shifter.
xen_p cal_enb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_n cal_enb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn vbp cal_en vbpr vss sg13_lv_nmos w=2u l=0.13u
xtgp vbp cal_enb vbpr vdd sg13_lv_pmos w=4u l=0.13u
xoff vbpr cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u

* FOLLOWER, A COPY OF THE FIRST
xfol gate out drain vbpr vbc vdd vss follower size=1
xthr vtrip outt tdrain vbpr vbc vdd vss follower size=0.25   ; 0.9 vref plus an offset matched to xfol
xct outt vss cap_cmim w=25.8u l=25.8u                      ; 1 pF, so the comparator's kick moves the trip point as little as the loaded replica output

* GATE NODE
xsgr gate p2 vss vss sg13_lv_nmos w=1u l=0.13u
xsgx gate p1 x vss sg13_lv_nmos w=1u l=0.13u
xwg gate vss cparasitic c=1f

* STATE, THREE TIMES C
* The state starts from zero each cycle and both input branches take vref, so the transfer
* is a full-reference step through the follower, as in the first integrator.
xc x vss cap_cmim w=36.5u l=36.5u                          ; 2 pF
xsxr x p2 vss vss sg13_lv_nmos w=4u l=0.13u

* THREE TIMES THE FIRST INTEGRATOR'S TRANSFER NETWORK
xcu y out cap_cmim w=44.7u l=44.7u                         ; 3 Cu
xsy y p2a vss vss sg13_lv_nmos w=8u l=0.13u
xc1 y a1 cap_cmim w=44.7u l=44.7u                          ; 3 C1
xs1v a1 p2 vref vss sg13_lv_nmos w=8u l=0.13u
xs1x a1 p1 x vss sg13_lv_nmos w=6u l=0.13u
xc2 y a2 cap_cmim w=44.7u l=44.7u                          ; 3 C2, the reference branch that is on in a cycle
xs2v a2 p2 vref vss sg13_lv_nmos w=8u l=0.13u
xs2x a2 p1 x vss sg13_lv_nmos w=6u l=0.13u
.ends
