* front end of one sample, 40 mV bursts at the pins
.include benches/stimulus/yield_bursts.inc
.include benches/testbench.inc
.csparam edgetstop={edgetstop}

.save v(clk) v(inp) v(inn) v(xdut.prep) v(xdut.pren)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset

* a step over 4 ps reads the one level low (6 ps loses 0.8 mV at typical)
tran 4p $&edgetstop 0 4p
let difference = v(xdut.prep)-v(xdut.pren)
let common = (v(xdut.prep)+v(xdut.pren))/2
wrdata frontend.txt v(clk) difference common
.endc
