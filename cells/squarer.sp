.subckt squarer inp inn outp outn nbh vcc gnd

* input coupling and common mode
xcinp inp inp_ac cap_cmim w=44.7u l=44.7u ; 3 pf against the quad and follower input capacitance
xcinn inn inn_ac cap_cmim w=44.7u l=44.7u ; 3 pf against the quad and follower input capacitance
xrcm vcc common gnd rppd w=1u l=18.75u ; 0.25 v below vcc at 50 ua, quad vce against input follower vce
xmcm common nbh gnd gnd sg13_hv_nmos w=20u l=1u ng=2 ; one unit, 50 ua
xrbiasp common inp_ac gnd rppd w=0.5u l=9.5u ; 5 kohm, 11 mhz high-pass with 3 pf
xrbiasn common inn_ac gnd rppd w=0.5u l=9.5u ; 5 kohm, 11 mhz high-pass with 3 pf

* top path, matching delay
xrdelp inp_ac quadp gnd rppd w=5u l=0.5u ; 40 ohm, matches the follower path delay
xrdeln inn_ac quadn gnd rppd w=5u l=0.5u ; 40 ohm, matches the follower path delay

* bottom path, followers and drop
xqfp vcc inp_ac followp gnd npn13G2 Nx=2 ; 0.3 ma follower
xqfn vcc inn_ac follown gnd npn13G2 Nx=2 ; 0.3 ma follower
xrdropp followp lowp gnd rppd w=2u l=4.4u ; 0.18 v drop at 0.3 ma sets bottom-pair vcb
xrdropn follown lown gnd rppd w=2u l=4.4u ; 0.18 v drop at 0.3 ma sets bottom-pair vcb
xcdropp followp lowp cap_cmim w=25.8u l=25.8u ; 1 pf bypass against the base node load
xcdropn follown lown cap_cmim w=25.8u l=25.8u ; 1 pf bypass against the base node load
xrsinkp lowp sinkp gnd rppd w=1u l=5.5u ; 1.5 kohm hides the sink drain capacitance
xmfp sinkp nbh gnd gnd sg13_hv_nmos w=120u l=1u ng=12 ; six units, 0.3 ma, node above 1.4 v
xrsinkn lown sinkn gnd rppd w=1u l=5.5u ; 1.5 kohm hides the sink drain capacitance
xmfn sinkn nbh gnd gnd sg13_hv_nmos w=120u l=1u ng=12 ; six units, 0.3 ma, node above 1.4 v

* bottom pair and tail
xq5 emitp lowp tail gnd npn13G2 Nx=4 ; 0.5 ma, mismatch only second order
xq6 emitn lown tail gnd npn13G2 Nx=4 ; 0.5 ma, mismatch only second order
xmtail tail nbh gnd gnd sg13_hv_nmos w=400u l=1u ng=40 ; twenty units, 1 ma

* quad, sixteen instances per transistor for offset
xq1a outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1b outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1c outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1d outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1e outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1f outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1g outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1h outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1i outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1j outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1k outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1l outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1m outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1n outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1o outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq1p outn quadp emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2a outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2b outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2c outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2d outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2e outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2f outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2g outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2h outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2i outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2j outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2k outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2l outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2m outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2n outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2o outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq2p outp quadn emitp gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3a outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3b outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3c outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3d outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3e outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3f outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3g outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3h outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3i outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3j outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3k outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3l outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3m outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3n outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3o outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq3p outn quadn emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4a outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4b outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4c outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4d outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4e outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4f outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4g outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4h outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4i outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4j outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4k outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4l outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4m outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4n outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4o outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma
xq4p outp quadp emitn gnd npn13G2 Nx=1 ; 16 instances: front end 10.6 mv offset sigma

* loads, pole near 500 mhz
xrlp vcc outp gnd rppd w=4u l=15.6u ; 1.03 kohm, 0.52 v drop at 0.5 ma
xrln vcc outn gnd rppd w=4u l=15.6u ; 1.03 kohm, 0.52 v drop at 0.5 ma
xclp outp vcc cap_cmim w=11.6u l=11.6u ; 200 ff, 460 mhz with the quad and route
xcln outn vcc cap_cmim w=11.6u l=11.6u ; 200 ff, 460 mhz with the quad and route

.ends squarer
