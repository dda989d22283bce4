romslicer start-up threshold search with the search logic co-simulated, then 40 and 20 mV bursts
.include benches/stimulus/startup.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/chain.inc
.include benches/search.inc
.end
