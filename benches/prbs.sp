romslicer PRBS7 at 250 Mbit/s, 2 ns bursts
.include benches/stimulus/prbs.inc
.include benches/testbench.inc
.include benches/pattern.inc
.end
