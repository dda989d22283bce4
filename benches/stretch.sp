romslicer start-up search, a stretch of 64 strong bursts, then weak bursts right after it
.include benches/stimulus/stretch.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/chain.inc

* The weak bursts are the least that decodes after the search at each corner, plus 2 mV, picked by
* vdd alone because each corner has its own supply.
.param weak={vdd < 1.14 ? 13e-3 : (vdd > 1.26 ? 18.5e-3 : 15e-3)}

.include benches/search.inc
.end
