romslicer start-up search released right after a stretch of strong bursts, then 40 and 20 mV bursts
.include benches/stimulus/traffic.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/chain.inc
.include benches/search.inc
.end
