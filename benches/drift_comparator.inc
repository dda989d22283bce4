.include benches/loads.inc

vdd vdd 0 {vdd}
iref ipre 0 25u

* the front end's quiet level through the output followers' emitter resistance
vlevelp levelp 0 {vcm+vz/2}
vleveln leveln 0 {vcm-vz/2}
rfollowerp levelp inp 150
rfollowern leveln inn 150

* code pins from a parameter, pedestal on as in search mode
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vpedestal pedestal 0 {vdd}

* clock, 250 MHz, rising at 1, 5, 9, 13 and 17 ns
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclock clocksource clk 50

xdut inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd 0 comparator
xloadq q vdd digitalload
xloadqb qb vdd digitalload
