.include benches/loads.inc
.param carrier=7.25g amp=40m clockhigh={vdd}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg

* bursts through 50 ohm a side
bsourcep burstp 0 v=0.5*amp*v(env)*sin(2*pi*carrier*time)
bsourcen burstn 0 v=-0.5*amp*v(env)*sin(2*pi*carrier*time)
vacp burstp sourcep dc 0 ac 0.5
vacn burstn sourcen dc 0 ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock rising at the end of each burst
vclock clocksource 0 pulse(0 {clockhigh} {burst-25p} 50p 50p {period/2-50p} {period})
rclock clocksource clk 50

xdut inp inn clk code3 code2 code1 code0 pedestal ibias q qb vcc vdd 0 romslicer

xloadq q vdd digitalload
xloadqb qb vdd digitalload
