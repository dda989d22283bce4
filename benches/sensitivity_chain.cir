* whole chain, 16 bits of bursts at the amplitude target
.include benches/stimulus/sensitivity_bursts.inc
.include benches/testbench.inc
.csparam bursttstop={bursttstop}

.save v(clk) v(q) v(qb) v(inp) v(inn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = target/pingain
alterparam amp = $&sourceamp
reset

tran 4p $&bursttstop 0 4p
wrdata chain.txt v(clk) v(q) v(qb)
.endc
