.subckt srlatch s r q qb vdd gnd

* input inverters
xsn sb s gnd gnd sg13_lv_nmos w=1u l=0.35u ; low vt, trips near 0.5 V on the slow latch edge
xsp sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak, keeps the trip point low
xrn rb r gnd gnd sg13_lv_nmos w=1u l=0.35u ; low vt, trips near 0.5 V on the slow latch edge
xrp rb r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak, keeps the trip point low

* second inverters for the pull-downs
xsn2 set sb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; least load on sb
xsp2 set sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; least load on sb
xrn2 reset rb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; least load on rb
xrp2 reset rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; least load on rb

* drivers
xqup q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ; a wider driver gives a faster q edge that kicks the load past the rails
xqdown q reset gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; as strong as the pull-up
xbup qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ; mirror of the q driver
xbdown qb set gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; mirror of the q driver

* keepers
xkqn q qb gnd gnd sg13_lv_nmos w=0.3u l=0.3u ; weak, the pull-up overrides it before qb falls
xkqp q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; holds q at vdd against the driver gate kick at reset
xkbn qb q gnd gnd sg13_lv_nmos w=0.3u l=0.3u ; weak, the pull-up overrides it before q falls
xkbp qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; holds qb at vdd against the driver gate kick at reset

* the latch inputs drive inverters only, because a driver gate on s or r would load
* the strongarm by the state of q and make the next decision lean by about 1 mV
.ends srlatch
