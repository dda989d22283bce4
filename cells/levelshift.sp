.subckt levelshift inp inn outp outn nbh vcc vdd gnd

* input followers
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

* The follower current follows the drop and changes fourfold over the corners, so a resistor
* would move the collector. A pmos diode holds the collector a vsg below vcc, as the base
* sits a load drop below it, and vce stays near 0.8 v for a swing of either sign.
xcollectorp collectorp collectorp vcc vcc sg13_lv_pmos w=120u l=0.5u ng=12 ; vce 0.81 to 0.71 v, 0.3 to 1.33 v overdriven
xcollectorn collectorn collectorn vcc vcc sg13_lv_pmos w=120u l=0.5u ng=12 ; vce 0.81 to 0.71 v, 0.3 to 1.33 v overdriven

* drop resistors, unbypassed so that one path carries the envelope from dc up
xdropp emitterp middlep gnd rppd w=4u l=44.6u ; 2.9 kohm, wide: its mismatch times the drop is an offset that grows with temperature
xdropn emittern middlen gnd rppd w=4u l=44.6u ; 2.9 kohm, wide: its mismatch times the drop is an offset that grows with temperature

* drop sinks, the replica current times four
xsinkp middlep sinkgate sinksourcep gnd sg13_hv_nmos w=20u l=2u ng=4 ; thick oxide, the middle node passes 1.32 v overdriven
xsinkn middlen sinkgate sinksourcen gnd sg13_hv_nmos w=20u l=2u ng=4 ; thick oxide, the middle node passes 1.32 v overdriven
xdegenp sinksourcep gnd gnd rppd w=4.5u l=9u ; 0.04 to 0.14 v, more would take the sink's headroom at fast_hot; wide for matching
xdegenn sinksourcen gnd gnd rppd w=4.5u l=9u ; 0.04 to 0.14 v, more would take the sink's headroom at fast_hot; wide for matching

* output followers, collectors on vdd so that vce never passes vdd
xoutpa vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpb vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpc vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpd vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpe vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpf vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutpg vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutph vdd middlep outp gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutna vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutnb vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutnc vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutnd vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutne vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutnf vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutng vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xoutnh vdd middlen outn gnd npn13G2 Nx=1 ; 8 instances: vbe offset near 1 mv
xloadp outp loadgate gnd gnd sg13_lv_nmos w=80u l=2u ng=8 ; output resistance far above the follower's 1/gm
xloadn outn loadgate gnd gnd sg13_lv_nmos w=80u l=2u ng=8 ; output resistance far above the follower's 1/gm

* replica of the squarer load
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
xreplicadrop replicain replicasink gnd rppd w=1u l=115u ; 30 kohm, sink vds near the squarer tail's
xreplicasink replicasink nbh gnd gnd sg13_hv_nmos w=20u l=1u ng=4 ; one unit, a tenth of the squarer half tail

* replica of one side at a quarter of its current
xreplicaa mirrorin replicain replicaemitter gnd npn13G2 Nx=1 ; two instances, follower current density
xreplicab mirrorin replicain replicaemitter gnd npn13G2 Nx=1 ; two instances, follower current density
xreplicadrop1 replicaemitter replica1 gnd rppd w=4u l=44.6u ; four drop resistors in series
xreplicadrop2 replica1 replica2 gnd rppd w=4u l=44.6u ; four drop resistors in series
xreplicadrop3 replica2 replica3 gnd rppd w=4u l=44.6u ; four drop resistors in series
xreplicadrop4 replica3 replicamiddle gnd rppd w=4u l=44.6u ; four drop resistors in series
xreplicaouta replicamiddle replicamiddle floor gnd npn13G2 Nx=1 ; two instances, output follower density
xreplicaoutb replicamiddle replicamiddle floor gnd npn13G2 Nx=1 ; two instances, output follower density

* The replica ends in an nmos diode, so the drop takes all of the emitter voltage above a vbe
* and a vgs, and the outputs sit at that vgs (0.32 to 0.24 v) with no loop.
xfloor floor floor gnd gnd sg13_lv_nmos w=60u l=1u ng=6 ; weak inversion, 0.29 v at 37 ua
xmirrorin mirrorin mirrorin vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ; wide, low vsg keeps the replica vce up
xmirrorsink sinkgate mirrorin vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ; copies the replica current
xmirrorload loadgate mirrorin vcc vcc sg13_hv_pmos w=100u l=2u ng=4 ; copies the replica current
xsinkreference sinkgate sinkgate sinkreferencelow gnd sg13_hv_nmos w=5u l=2u ; one finger of a drop sink
xsinkdegen1 sinkreferencelow sinkdegen1 gnd rppd w=4.5u l=9u ; four degeneration resistors in series
xsinkdegen2 sinkdegen1 sinkdegen2 gnd rppd w=4.5u l=9u ; four degeneration resistors in series
xsinkdegen3 sinkdegen2 sinkdegen3 gnd rppd w=4.5u l=9u ; four degeneration resistors in series
xsinkdegen4 sinkdegen3 gnd gnd rppd w=4.5u l=9u ; four degeneration resistors in series
xloadreference loadgate loadgate gnd gnd sg13_lv_nmos w=20u l=2u ng=2 ; two fingers of an output sink

.ends levelshift
