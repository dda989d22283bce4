* front end of one part with no input, clock low
.include benches/code.inc

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg
rsourcep inp 0 50
rsourcen inn 0 50
xdut inp inn 0 code3 code2 code1 code0 pedestal ibias q qb vcc vdd 0 romslicer

.control
set num_threads=1
op
let zero_mv = (v(xdut.prep)-v(xdut.pren))*1000
let common_v = (v(xdut.prep)+v(xdut.pren))/2
print zero_mv common_v
.endc
