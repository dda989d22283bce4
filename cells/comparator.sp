.subckt comparator inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd gnd
xpreamp inp inn preoutp preoutn code3 code2 code1 code0 pedestal ipre vdd gnd preamp
xstrongarm preoutp preoutn latchp latchn clk vdd gnd strongarm
xsrlatch latchp latchn q qb vdd gnd srlatch
.ends comparator
