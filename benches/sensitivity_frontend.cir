* front end with the clock held low: no input, then 20 mV, then 40 mV peak at the pins
.param period=4n burst=2n
.include benches/testbench.inc
venv env 0 pwl(0 0 1n 0 1.05n 0.5 4.5n 0.5 4.55n 1 8n 1)

.save v(inp) v(inn) v(xdut.xfrontend.sqp) v(xdut.xfrontend.sqn) v(xdut.prep) v(xdut.pren)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam clockhigh = 0
reset
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset

tran 4p 8n 0 4p
let pins = v(inp)-v(inn)
let squarer = v(xdut.xfrontend.sqp)-v(xdut.xfrontend.sqn)
let shifted = v(xdut.prep)-v(xdut.pren)
let common = (v(xdut.prep)+v(xdut.pren))/2
wrdata frontend.txt pins squarer shifted common
.endc
