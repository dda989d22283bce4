.subckt srlatch s r q qb vdd gnd

* input buffers
xsn1 sb s gnd gnd sg13_lv_nmos w=1u l=0.35u ; low vt, switches early on the slow latch edge
xsp1 sb s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; weak, trip point near 0.5 V
xsn2 set sb gnd gnd sg13_lv_nmos w=1u l=0.13u ; drives one nor input
xsp2 set sb vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives one nor input
xrn1 rb r gnd gnd sg13_lv_nmos w=1u l=0.35u ; low vt, switches early on the slow latch edge
xrp1 rb r vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; weak, trip point near 0.5 V
xrn2 reset rb gnd gnd sg13_lv_nmos w=1u l=0.13u ; drives one nor input
xrp2 reset rb vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives one nor input

* nor latch, q = nor(reset, qb)
xqn1 q reset gnd gnd sg13_lv_nmos w=1u l=0.13u ; pulls q low on reset
xqn2 q qb gnd gnd sg13_lv_nmos w=1u l=0.13u ; holds q low
xqp1 qstack reset vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair, rise near the fall
xqp2 q qb qstack vdd sg13_lv_pmos w=4u l=0.13u ; series pair, rise near the fall

* nor latch, qb = nor(set, q)
xbn1 qb set gnd gnd sg13_lv_nmos w=1u l=0.13u ; pulls qb low on set
xbn2 qb q gnd gnd sg13_lv_nmos w=1u l=0.13u ; holds qb low
xbp1 qbstack set vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair, rise near the fall
xbp2 qb q qbstack vdd sg13_lv_pmos w=4u l=0.13u ; series pair, rise near the fall

.ends srlatch
