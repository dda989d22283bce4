romslicer PRBS7 at 400 Mbit/s, 1.25 ns bursts
.include benches/stimulus/prbs400.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/testbench.inc
.include benches/pattern.inc
.end
