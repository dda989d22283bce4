.subckt strongarm inp inn outp outn clk vdd gnd

* clock buffer
xclockn clockb clk gnd gnd sg13_lv_nmos w=2u l=0.13u ; starts evaluation, narrow so the clk edge kicks clockb less above vdd
xclockp clockb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; slow reset edge, so the tail turns off without a kick above vdd

* tail, on while clk is high
xtail tail clockb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; keeps the tail within 40 mV of vdd

* input pair
xinputn drainn inp tail tail sg13_lv_pmos w=12u l=0.35u ng=3 ; 4.2 um2, more current into the outputs, 1.1 mV vt sigma
xinputp drainp inn tail tail sg13_lv_pmos w=12u l=0.35u ng=3 ; 4.2 um2, more current into the outputs, 1.1 mV vt sigma

* cross-coupled pairs
xlatchpn outn outp drainn vdd sg13_lv_pmos w=4u l=0.2u ; short for regeneration at 1.08 V, offset traded
xlatchpp outp outn drainp vdd sg13_lv_pmos w=4u l=0.2u ; short for regeneration at 1.08 V, offset traded
xlatchnn outn outp gnd gnd sg13_lv_nmos w=2u l=0.2u ; short for regeneration at 1.08 V, offset traded
xlatchnp outp outn gnd gnd sg13_lv_nmos w=2u l=0.2u ; short for regeneration at 1.08 V, offset traded

* outputs reset to ground while clk is low
xresetn outn clockb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; clears the output in 2 ns, least drain load
xresetp outp clockb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; clears the output in 2 ns, least drain load

* the pair drains are not reset: they settle one vtp above the outputs through the
* cross-coupled pmos, which starts the next evaluation about 100 ps earlier at 1.08 V

.ends strongarm
