.subckt preamp inp inn outp outn code3 code2 code1 code0 pedestal ipre vdd gnd

* reference and tail
xref ipre ipre vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; 25 uA reference, eight 4u units
xtail tail ipre vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 ; 32 units, 100 uA, vsd 0.19 V at 1.08 V and 0.35 V input

* degenerated pair
xrsp tail sourcep gnd rppd w=2u l=1.9u ; about 280 ohm, a sixth of the pair's 1/Gm
xrsn tail sourcen gnd rppd w=2u l=1.9u ; about 280 ohm, a sixth of the pair's 1/Gm
xmp outn inp sourcep tail sg13_lv_pmos w=32u l=0.2u ng=8 ; 6.4 um2, 0.9 mV vt sigma, gain 2.7
xmn outp inn sourcen tail sg13_lv_pmos w=32u l=0.2u ng=8 ; 6.4 um2, 0.9 mV vt sigma, gain 2.7

* loads
xrlp outp gnd gnd rppd w=2u l=36u ; 0.3 V common mode at code 8
xrln outn gnd gnd rppd w=2u l=36u ; 0.3 V common mode at code 8

* kickback filter
xfilterp outp gnd cap_cmim w=5u l=5u ; 37 fF, holds the latch kickback to a few mV
xfiltern outn gnd cap_cmim w=5u l=5u ; 37 fF, holds the latch kickback to a few mV

* threshold current into outn
xbit3 drain3 ipre vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; 8 units, 25 uA, 3 percent sigma
xbit2 drain2 ipre vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 4 units
xbit1 drain1 ipre vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 2 units
xbit0 drain0 ipre vdd vdd sg13_lv_pmos w=4u l=0.5u ; 1 unit, 3.1 uA, 5.2 mV lsb
xswitch3 drain3 code3 outn gnd sg13_lv_nmos w=2u l=0.13u ; on at code high, 10 mV drop
xswitch2 drain2 code2 outn gnd sg13_lv_nmos w=1u l=0.13u ; on at code high
xswitch1 drain1 code1 outn gnd sg13_lv_nmos w=0.5u l=0.13u ; on at code high
xswitch0 drain0 code0 outn gnd sg13_lv_nmos w=0.5u l=0.13u ; on at code high

* matching load on outp
xdummy3 dummy3 vdd vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; off copy of bit 3, same drain capacitance
xdummy2 dummy2 vdd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; off copy of bit 2
xdummy1 dummy1 vdd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; off copy of bit 1
xdummy0 dummy0 vdd vdd vdd sg13_lv_pmos w=4u l=0.5u ; off copy of bit 0
xdswitch3 dummy3 code3 outp gnd sg13_lv_nmos w=2u l=0.13u ; copy of switch 3
xdswitch2 dummy2 code2 outp gnd sg13_lv_nmos w=1u l=0.13u ; copy of switch 2
xdswitch1 dummy1 code1 outp gnd sg13_lv_nmos w=0.5u l=0.13u ; copy of switch 1
xdswitch0 dummy0 code0 outp gnd sg13_lv_nmos w=0.5u l=0.13u ; copy of switch 0

* pedestal into outp, six codes down for the start-up search
xpedestal pedestal_drain ipre vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; 6 units, 18.6 uA
xpswitch pedestal_drain pedestal outp gnd sg13_lv_nmos w=1.5u l=0.13u ; 0.25 um a unit as switches 2 and 3, about 20 mV drop at tt; no wider, to hold its channel charge down
xdpedestal dummy_pedestal vdd vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; off copy of the pedestal source on outn
xdpswitch dummy_pedestal pedestal outn gnd sg13_lv_nmos w=1.5u l=0.13u ; copy of the pedestal switch, its charge and capacitance on outn too

.ends preamp
