.subckt follower gate out drain vbp vbc vdd vss size=1
* FOLLOWER
xm1 out gate drain out sg13_lv_pmos w={120u*size} l=0.2u ng={24*size}   ; gm 5 mS at 350 uA, Vsg 0.58 V cold; own n-well on its source

* CURRENT SOURCE AND CASCODE
xm5 tail vbpl vdd vdd sg13_lv_pmos w={120u*size} l=0.3u ng={max(1,12*size)} ; weak inversion for headroom, 20 times the bias diode
xm6 out vbcl tail vdd sg13_lv_pmos w={120u*size} l=0.5u ng={max(1,12*size)} ; keeps the output's Cgd kick off the source gate

* DRAIN BOOTSTRAP
* A flipped follower holds the drain one Vgs below the output. The level shifter sits in an
* isolated p-well tied to its source, because body effect would leave 20 % of the swing on Vsd of xm1.
* The deep n-well is tied to the p-well rather than to vdd. With vdd on it, the well junction's
* steep breakdown model overflowed whenever the drain swung during power-up or the operating point,
* and benches stopped. Tied this way the junction has no bias, and the drain never goes below ground.
xm3 shift out drain drain sg13_lv_nmos w={40u*size} l=0.3u ng={8*size}   ; level shifter at constant current
xiso drain drain vss isolbox w=9.5u l={6.5u+5u*size}                      ; isolated p-well of xm3, as drawn around it
xm4 drain shift vss vss sg13_lv_nmos w={10u*size} l=0.13u ng={max(1,2*size)} ; shunt, sinks the follower current and its transients
xm7 shift vbpl vdd vdd sg13_lv_pmos w={6u*size} l=0.3u ng=1              ; 17 uA into the shifter, one twentieth of xm5
* No capacitor is placed on shift. The drain node with the tap's load is the loop's dominant pole, so
* capacitance on shift only lowers the second pole. With 20 fF there the tap overshot by 6 % at cold,
* without it by 0.5 % (first integrator step, schematic).

* LOCAL DECOUPLING
xrp vbp vbpl vss rppd w=0.5u l=1.6u                                     ; about 0.8 kohm
xcp vbpl vdd cap_cmim w={10.3u*sqrt(size)} l={10.3u*sqrt(size)}          ; 0.16 pF a unit, 0.13 ns with xrp
xrc vbc vbcl vss rppd w=0.5u l=1.6u
xcc vbcl vdd cap_cmim w={17.8u*sqrt(size)} l={17.8u*sqrt(size)}          ; 0.48 pF a unit, the output kicks this gate through Cgd of xm6
.ends
