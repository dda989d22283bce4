.include benches/code.inc
.include benches/loads.inc

vdd vdd 0 {vdd}
iref ipre 0 25u

* input through the output followers' emitter resistance, stepped after the second decision
vsourcep sourcep 0 pwl(0 {cm+(vd-step)/2} 6n {cm+(vd-step)/2} 6.1n {cm+(vd+step)/2})
vsourcen sourcen 0 pwl(0 {cm-(vd-step)/2} 6n {cm-(vd-step)/2} 6.1n {cm-(vd+step)/2})
rsourcep sourcep inp 150
rsourcen sourcen inn 150

* clock, 250 MHz
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclock clocksource clk 50

xdut inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd 0 comparator
xloadq q vdd digitalload
xloadqb qb vdd digitalload
