* whole chain at the chosen code: a stretch of strong bursts, then quiet edges at which the preamp
* input still holds the front end's tail
.include benches/stimulus/stretch_bursts.inc
.include benches/testbench.inc
.csparam edgetstop={edgetstop}

.save v(inp) v(inn) v(xdut.xfrontend.sqp) v(xdut.xfrontend.sqn) v(xdut.prep) v(xdut.pren)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The clock runs, as it does in the product. With it held low the typical run stopped at 32 ns
* on a time step too small in the level-shift replica.
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = strong/pingain
alterparam amp = $&sourceamp
reset

tran 4p $&edgetstop 0 4p
let pins = v(inp)-v(inn)
let squarer = v(xdut.xfrontend.sqp)-v(xdut.xfrontend.sqn)
let shifted = v(xdut.prep)-v(xdut.pren)
wrdata tail.txt pins squarer shifted
.endc
