romslicer front-end skew between the quad and bottom-pair bases
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg

* differential drive through 50 ohm a side
vacp sourcep 0 dc 0 ac 0.5
vacn sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

xdut inp inn outp outn ipre ibias vcc vdd 0 frontend

* preamp reference diode on ipre and the preamp input pair on the outputs
xreference ipre ipre vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
xpairp vdd outp vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8
xpairn vdd outn vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8

.control
set num_threads=1
option noinit
save inp inn xdut.xsquarer.inp_ac xdut.xsquarer.inn_ac xdut.xsquarer.quadp xdut.xsquarer.quadn
+ xdut.xsquarer.lowp xdut.xsquarer.lown

ac lin 11 6e9 8.5e9
let coupled = v(xdut.xsquarer.inp_ac) - v(xdut.xsquarer.inn_ac)
let quad = v(xdut.xsquarer.quadp) - v(xdut.xsquarer.quadn)
let bottom = v(xdut.xsquarer.lowp) - v(xdut.xsquarer.lown)
let omega = 2*pi*real(frequency)

* delays from the coupling capacitors on, and the quad's lag behind the bottom pair
let quad_delay = -ph(quad/coupled)/omega*1e12
let bottom_delay = -ph(bottom/coupled)/omega*1e12
let lag = -ph(quad/bottom)/omega*1e12
let lag_deg = -ph(quad/bottom)*180/pi
let ratio = mag(quad/bottom)
meas ac skew_6g_ps find lag at=6e9
meas ac skew_8g5_ps find lag at=8.5e9
meas ac phase_6g_deg find lag_deg at=6e9
meas ac phase_8g5_deg find lag_deg at=8.5e9
meas ac quad_delay_8g5_ps find quad_delay at=8.5e9
meas ac bottom_delay_8g5_ps find bottom_delay at=8.5e9
meas ac swing_ratio_8g5 find ratio at=8.5e9
let skew_ps = max(abs(skew_6g_ps), abs(skew_8g5_ps))
print skew_ps
.endc
.end
