romslicer PRBS7 at 250 Mbit/s, 2 ns bursts
.include benches/stimulus/prbs.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/testbench.inc
.include benches/pattern.inc
.end
