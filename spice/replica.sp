.subckt replica out outt p1 p2 p2a cal_en vref vthr vbp vbc vdd vss
* ENABLE
* Off outside calibration: the source gates are pulled to vdd, which also stops the level shifter,
* the delay chain and the kick stop switching, and both comparator inputs sit at ground, so that
* neither the replica nor its comparator draws charge while the loop runs.
xen_p cal_enb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_n cal_enb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn vbp cal_en vbpr vss sg13_lv_nmos w=2u l=0.13u
xtgp vbp cal_enb vbpr vdd sg13_lv_pmos w=4u l=0.13u
xoff vbpr cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffo out cal_enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; alike on both inputs
xofft outt cal_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* FOLLOWERS
* The trip follower is a full copy, so that both comparator inputs are follower outputs of the
* same size and take the comparator's kick alike.
xfol gate out drain vbpr vbc vdd vss follower size=1
xthr vthr outt tdrain vbpr vbc vdd vss follower size=1      ; 0.5 vref, the 90 % point of the step below
xwell out vss cparasitic c=40f                             ; n-well of each follower to substrate, extracted where drawn
xwellt outt vss cparasitic c=40f

* RESET TIMING
* Nothing in the replica switches until six gate delays after p2, so the replica output holds
* until the comparator has decided. p2 alone rises only 170 ps after pc at typical and 280 ps at
* cold, and the reset then follows pc by 560 and 915 ps. The island and state open on p2a and the
* plates on p2. The kick node falls right after p2, before p1 starts the transfer.
xd1p d1 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1q d1 cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1n d1 p2 d1m vss sg13_lv_nmos w=1u l=0.13u               ; first stage gated, twice the width for its stack
xd1m d1m cal_en vss vss sg13_lv_nmos w=1u l=0.13u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd5p d5 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd5n d5 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd6p d6 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd6n d6 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1 d2 vss cparasitic c=2f                                 ; sets the delay with the other stages
xw2 d4 vss cparasitic c=2f
xw3 d6 vss cparasitic c=2f
xyn1 yrn p2a yrm vss sg13_lv_nmos w=1u l=0.13u
xyn2 yrm d6 vss vss sg13_lv_nmos w=1u l=0.13u
xyp1 yrn p2a vdd vdd sg13_lv_pmos w=1u l=0.13u
xyp2 yrn d6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xyip rst yrn vdd vdd sg13_lv_pmos w=4u l=0.13u             ; four switch gates and wire
xyin rst yrn vss vss sg13_lv_nmos w=2u l=0.13u
xan1 apn p2 apm vss sg13_lv_nmos w=1u l=0.13u
xan2 apm d6 vss vss sg13_lv_nmos w=1u l=0.13u
xap1 apn p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xap2 apn d6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xaip plates apn vdd vdd sg13_lv_pmos w=6u l=0.13u          ; two 24 um switch gates
xain plates apn vss vss sg13_lv_nmos w=3u l=0.13u
xkp kg p2 vdd vdd sg13_lv_pmos w=8u l=0.13u                ; fast, the kick has only the p2 to p1 gap
xkq kg cal_en vdd vdd sg13_lv_pmos w=8u l=0.13u
xkn kg p2 kgm vss sg13_lv_nmos w=8u l=0.13u                ; gated, twice the width for its stack
xkm kgm cal_en vss vss sg13_lv_nmos w=8u l=0.13u

* GATE NODE
* The gate stays joined to the state, so it follows the kick below before the transfer starts.
xsgr gate rst vss vss sg13_lv_nmos w=1u l=0.13u
* The join switch stays at 1 um, not the 8 um of the first integrator, because xck is trimmed
* against this series resistance. With 8 um no code passed at cold (calibration, schematic replica).
xsgx gate vdd x vss sg13_lv_nmos w=1u l=0.13u              ; always on
xwg gate vss cparasitic c=1f

* STATE, THREE TIMES C
* C is split so that a kick moves the state to about -0.1 V before the transfer. Both input branches
* then carry vref, so the state steps by about vref to 0.18 V and the follower takes a
* full-reference step inside the first integrator's state range (-0.12 to 0.195 V).
xc x vss cap_cmim w=28.98u l=28.98u                        ; 1.26 pF, with xck 3 C = 2 pF
xck x k cap_cmim w=22.16u l=22.16u                         ; 0.74 pF, trimmed in design runs so that 0.5 vref is the 90 % point
xsxr x rst vss vss sg13_lv_nmos w=8u l=0.13u               ; 0.3 ns on 2 pF at cold, the reset is 1.5 ns at slow
xskv k rst vref vss sg13_lv_nmos w=16u l=0.13u ng=2        ; 0.2 ns on 0.8 pF at cold
xskg k kg vss vss sg13_lv_nmos w=16u l=0.13u ng=2         ; 60 ps on 0.8 pF, grounds xck during the transfer
xwx x vss cparasitic c=4f

* STATE DUMMY
* The two 6 um plate switches leave about 12 mV of channel charge on x as p1 falls, just before
* the comparator strobes. The dummy takes it back, as in the first integrator.
xsxd x p1b x vss sg13_lv_nmos w=6u l=0.13u                 ; half of the switch width that opens onto x
xdip p1b p1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdin p1b p1 vss vss sg13_lv_nmos w=1u l=0.13u

* THREE TIMES THE FIRST INTEGRATOR'S TRANSFER NETWORK
xcu y out cap_cmim w=44.7u l=44.7u                         ; 3 Cu
xsy y rst vss vss sg13_lv_nmos w=8u l=0.13u
xc1 y a1 cap_cmim w=44.7u l=44.7u                          ; 3 C1
xs1v a1 plates vref vss sg13_lv_nmos w=24u l=0.13u ng=4       ; 0.5 ns on 3 pF at 0.3 V and cold
xs1x a1 p1 x vss sg13_lv_nmos w=6u l=0.13u
xc2 y a2 cap_cmim w=44.7u l=44.7u                          ; 3 C2, the reference branch that is on in a cycle
xs2v a2 plates vref vss sg13_lv_nmos w=24u l=0.13u ng=4
xs2x a2 p1 x vss sg13_lv_nmos w=6u l=0.13u
.ends
