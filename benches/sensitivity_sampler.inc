* comparator at the chosen code, driven from levelp and leveln through the output resistance of the
* level-shift followers (125 to 360 ohm over the corners), with the clock rising through mid-supply
* at 2, 6 and 10 ns
.include benches/code.inc
.include benches/loads.inc

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg
xbias ibias nbh ipre vcc vdd 0 bias

rfollowerp levelp inp 150
rfollowern leveln inn 150

vclock clocksource 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclock clocksource clk 50

xlevel inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd 0 comparator
xloadq q vdd digitalload
xloadqb qb vdd digitalload
