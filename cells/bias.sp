.subckt bias ibias nbh ipre vcc vdd gnd

* reference diode
xreference ibias ibias gnd gnd sg13_hv_nmos w=40u l=1u ng=8 ; 100 ua, two 20 um units
xgate ibias nbh gnd rppd w=1u l=7.5u ; 2 kohm to the gates, no dc so nbh equals ibias

* comparator reference
xpreamp ipre nbh gnd gnd sg13_hv_nmos w=10u l=1u ng=2 ; half a unit, 25 ua out of ipre

.ends bias
