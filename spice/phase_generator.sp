.subckt phase_generator clk p1 p1a p2 p2a p2d pc vdd vss
* CLOCK TO THE P2 SIDE
xran clkn clk vss vss sg13_lv_nmos w=4u l=0.13u
xrap clkn clk vdd vdd sg13_lv_pmos w=8u l=0.13u
xrbn clkrise clkn vss vss sg13_lv_nmos w=8u l=0.13u ng=2    ; drives one input of the p2 NOR
xrbp clkrise clkn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2

* CLOCK TO THE P1 SIDE
* The RC delays only the falling clock, because the NOR lets a rising clk through at once.
* It keeps p2 at least 350 ps behind pc and sets the width of p2.
xslowr clk slow vss rppd w=0.5u l=12.8u                    ; 6.8 kohm
xslowc slow vss cap_cmim w=3.5u l=3.5u                      ; 18 fF
xsan slown slow vss vss sg13_lv_nmos w=1u l=0.13u           ; small, its input ramps slowly
xsap slown slow vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbn slowclk slown vss vss sg13_lv_nmos w=2u l=0.13u
xsbp slowclk slown vdd vdd sg13_lv_pmos w=4u l=0.13u
xcln1 clklow clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xcln2 clklow slowclk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xclp1 clklow clk clkmid vdd sg13_lv_pmos w=12u l=0.13u ng=2
xclp2 clkmid slowclk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2

* NON-OVERLAP
* Each side waits for the other phase at its load. The resistors add a delay that tracks the
* corners less than the gates do, which keeps the gap inside 100 to 250 ps at both ends.
xfb2 p2 p2late vss rppd w=0.5u l=0.5u                       ; about 400 ohm into 60 fF of gates
xfb1 p1 p1late vss rppd w=0.7u l=0.5u                       ; lower, on2 carries more load than on1
xon1n1 on1 p2late vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xon1n2 on1 clklow vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xon1p1 on1 p2late on1mid vdd sg13_lv_pmos w=40u l=0.13u ng=4 ; the last input to arrive sits next to the output
xon1p2 on1mid clklow vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4
xon2n1 on2 p1late vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xon2n2 on2 clkrise vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xon2p1 on2 p1late on2mid vdd sg13_lv_pmos w=40u l=0.13u ng=4
xon2p2 on2mid clkrise vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4

* LATE TURN-OFF OF P1 AND P2
* stay1 and stay2 follow on1 and on2 about 90 ps late, so p1a and p2a open first.
xst1an stay1x on1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xst1ap stay1x on1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xst1r stay1x stay1y vss rppd w=0.5u l=1.4u                  ; about a third of the delay, for the corners
xst1bn stay1 stay1y vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xst1bp stay1 stay1y vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2
xst2an stay2x on2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xst2ap stay2x on2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xst2r stay2x stay2y vss rppd w=0.5u l=1.4u
xst2bn stay2 stay2y vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xst2bp stay2 stay2y vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2

* LATE TURN-ON OF P2D
xlt2an late2x on2 vss vss sg13_lv_nmos w=1u l=0.13u
xlt2ap late2x on2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xlt2r late2x late2y vss rppd w=0.5u l=3u
xlt2c late2y vss cap_cmim w=2u l=2u
xlt2bn late2 late2y vss vss sg13_lv_nmos w=2u l=0.13u
xlt2bp late2 late2y vdd vdd sg13_lv_pmos w=4u l=0.13u

* PREDRIVERS
* The a-phase NORs have their second input tied low so that they match the main ones.
xp1bn1 p1b stay1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp1bn2 p1b on1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp1bp1 p1b stay1 p1bmid vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp1bp2 p1bmid on1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp1abn1 p1ab on1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp1abn2 p1ab vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp1abp1 p1ab on1 p1abmid vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp1abp2 p1abmid vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2bn1 p2b stay2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2bn2 p2b on2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2bp1 p2b stay2 p2bmid vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2bp2 p2bmid on2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2abn1 p2ab on2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2abn2 p2ab vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2abp1 p2ab on2 p2abmid vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2abp2 p2abmid vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2dbn1 p2db on2 p2dbmid vss sg13_lv_nmos w=12u l=0.13u ng=2
xp2dbn2 p2dbmid late2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xp2dbp1 p2db on2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xp2dbp2 p2db late2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2

* OUTPUT DRIVERS
* Each phase is sized for 200 fF of switch gates with edges under 100 ps at 1.08 V and 125 C.
xo1n p1 p1b vss vss sg13_lv_nmos w=28u l=0.13u ng=8
xo1p p1 p1b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xo1an p1a p1ab vss vss sg13_lv_nmos w=28u l=0.13u ng=8
xo1ap p1a p1ab vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xo2n p2 p2b vss vss sg13_lv_nmos w=28u l=0.13u ng=8
xo2p p2 p2b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xo2an p2a p2ab vss vss sg13_lv_nmos w=28u l=0.13u ng=8
xo2ap p2a p2ab vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xo2dn p2d p2db vss vss sg13_lv_nmos w=28u l=0.13u ng=8
xo2dp p2d p2db vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8

* COMPARATOR CLOCK
* Nine inverters from clk. The small ones up front set when pc rises, 2.1 to 2.35 ns after p1.
xpc1n pcd1 clk vss vss sg13_lv_nmos w=1u l=0.13u
xpc1p pcd1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc2n pcd2 pcd1 vss vss sg13_lv_nmos w=1u l=0.13u
xpc2p pcd2 pcd1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc3n pcd3 pcd2 vss vss sg13_lv_nmos w=1u l=0.13u
xpc3p pcd3 pcd2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc4n pcd4 pcd3 vss vss sg13_lv_nmos w=2u l=0.13u
xpc4p pcd4 pcd3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpc5n pcd5 pcd4 vss vss sg13_lv_nmos w=4u l=0.13u
xpc5p pcd5 pcd4 vdd vdd sg13_lv_pmos w=8u l=0.13u
xpc6n pcd6 pcd5 vss vss sg13_lv_nmos w=4u l=0.13u
xpc6p pcd6 pcd5 vdd vdd sg13_lv_pmos w=8u l=0.13u
xpc7n pcd7 pcd6 vss vss sg13_lv_nmos w=6u l=0.13u
xpc7p pcd7 pcd6 vdd vdd sg13_lv_pmos w=12u l=0.13u
xpc8n pcd8 pcd7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xpc8p pcd8 pcd7 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xpc9n pc pcd8 vss vss sg13_lv_nmos w=80u l=0.13u ng=16     ; two comparator clocks, about 0.6 pF
xpc9p pc pcd8 vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16
.ends
