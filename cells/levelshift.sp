.subckt levelshift inp inn outp outn nbh vcc gnd

* followers
xfollowpa collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpb collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpc collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpd collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpe collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpf collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowpg collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowph collectorp inp emitterp gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowna collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollownb collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollownc collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollownd collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowne collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollownf collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollowng collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xfollownh collectorn inn emittern gnd npn13G2 Nx=1 ; 8 instances: follower vbe offset near 1 mv
xcollectorp vcc collectorp gnd rppd w=2u l=25u ; 0.5 v drop keeps vce under 1.4 v overdriven
xcollectorn vcc collectorn gnd rppd w=2u l=25u ; 0.5 v drop keeps vce under 1.4 v overdriven

* the collectors are held for edges, since the bypass current would otherwise saturate a follower
xholdp collectorp vcc cap_cmim w=25.8u l=25.8u ; 1 pf, 3.3 ns with the collector resistor
xholdn collectorn vcc cap_cmim w=25.8u l=25.8u ; 1 pf, 3.3 ns with the collector resistor

* shift resistors and bypass
* the bottom plates sit on the emitters, away from the preamp inputs
xshiftp1 emitterp shiftp gnd rppd w=4u l=60u ; two units, 1.2 v drop at 150 ua
xshiftp2 shiftp outp gnd rppd w=4u l=60u ; two units, 1.2 v drop at 150 ua
xshiftn1 emittern shiftn gnd rppd w=4u l=60u ; two units, 1.2 v drop at 150 ua
xshiftn2 shiftn outn gnd rppd w=4u l=60u ; two units, 1.2 v drop at 150 ua
xbypassp outp emitterp cap_cmim w=68.6u l=68.6u ; 7 pf against the sink and preamp capacitance
xbypassn outn emittern cap_cmim w=68.6u l=68.6u ; 7 pf against the sink and preamp capacitance

* sinks
xsinkp outp sinkgate cascodep gnd sg13_lv_nmos w=320u l=1u ng=4 ; self-cascode, lifts the output resistance
xsinklowp cascodep sinkgate gnd gnd sg13_lv_nmos w=160u l=5u ng=4 ; 800 um2, holds the upper device saturated at hot
xsinkn outn sinkgate cascoden gnd sg13_lv_nmos w=320u l=1u ng=4 ; self-cascode, lifts the output resistance
xsinklown cascoden sinkgate gnd gnd sg13_lv_nmos w=160u l=5u ng=4 ; 800 um2, holds the upper device saturated at hot

* replica of the squarer load and follower
xload1 vcc load1 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload2 load1 load2 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload3 load2 load3 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload4 load3 load4 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload5 load4 load5 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload6 load5 load6 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload7 load6 load7 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload8 load7 load8 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload9 load8 load9 gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xload10 load9 replicain gnd rppd w=4u l=15.6u ; squarer load unit, ten in series for 50 ua
xreplicasink replicain nbh gnd gnd sg13_hv_nmos w=20u l=1u ng=4 ; one unit, a tenth of the squarer half tail
xreplicaa mirrorin replicain replicaout gnd npn13G2 Nx=1 ; two instances, follower current density
xreplicab mirrorin replicain replicaout gnd npn13G2 Nx=1 ; two instances, follower current density
xupper1 replicaout upper1 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper2 upper1 upper2 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper3 upper2 upper3 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper4 upper3 upper4 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper5 upper4 upper5 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper6 upper5 upper6 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper7 upper6 upper7 gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xupper8 upper7 replicatap gnd rppd w=4u l=60u ; series unit, eight make four times the shift resistor
xlower replicatap gnd gnd rppd w=4u l=100u ; preamp common mode at 0.19 of the emitter

* replica current to the sinks
xmirrorin mirrorin mirrorin vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ; wide, low vsg keeps the replica vce up
xmirrorout sinkgate mirrorin vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ; copies the replica current
xreference sinkgate sinkgate referencelow gnd sg13_lv_nmos w=80u l=1u ; one finger of the upper sink
xreferencelow referencelow sinkgate gnd gnd sg13_lv_nmos w=40u l=5u ; one finger of the lower sink, 1:4

* wiring
xwcollectorp collectorp gnd cparasitic c=2f
xwcollectorn collectorn gnd cparasitic c=2f
xwemitterp emitterp gnd cparasitic c=3f
xwemittern emittern gnd cparasitic c=3f
xwshiftp shiftp gnd cparasitic c=1f
xwshiftn shiftn gnd cparasitic c=1f
xwcascodep cascodep gnd cparasitic c=2f
xwcascoden cascoden gnd cparasitic c=2f
xwsinkgate sinkgate gnd cparasitic c=10f
xwreplicain replicain gnd cparasitic c=2f
xwreplicaout replicaout gnd cparasitic c=2f
xwreplicatap replicatap gnd cparasitic c=1f
xwmirrorin mirrorin gnd cparasitic c=2f
xwreferencelow referencelow gnd cparasitic c=1f

.ends levelshift
