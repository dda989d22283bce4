.subckt comparator inp inn clk code3 code2 code1 code0 ipre q qb vdd gnd
xpreamp inp inn preoutp preoutn code3 code2 code1 code0 ipre vdd gnd preamp
xstrongarm preoutp preoutn latchp latchn clk vdd gnd strongarm
xsrlatch latchp latchn q qb vdd gnd srlatch

* wiring between blocks
xw1 preoutp gnd cparasitic c=8f
xw2 preoutn gnd cparasitic c=8f
xw3 latchp gnd cparasitic c=5f
xw4 latchn gnd cparasitic c=5f
.ends comparator
