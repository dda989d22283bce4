.save v(clk) v(q) v(qb) v(inp) v(inn) v(xdut.prep) v(xdut.pren) v(ibias) i(vcc) i(vdd)

.csparam tstop={tstop} period={period} supplyvcc={vcc} supplyvdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source amplitude for 40 mV peak differential at the pins
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset

* a 6 ps step reads the pin peak 0.3% low and leaves the decisions, power and common mode as a
* 4 ps step has them, at two thirds of the time points
tran 6p $&tstop 0 6p
let pindiff = v(inp)-v(inn)
meas tran pinpeak max pindiff from=$&period to=$&tstop
let pin_mv = pinpeak*1000
print pin_mv

let common = (v(xdut.prep)+v(xdut.pren))/2
meas tran cmhigh max common from=$&period to=$&tstop
meas tran cmlow min common from=$&period to=$&tstop
let preamp_cm_v = cmhigh
let preamp_cm_min_v = cmlow
print preamp_cm_v preamp_cm_min_v

let supplypower = -(supplyvcc*i(vcc) + supplyvdd*i(vdd)) + v(ibias)*1e-4
meas tran powerwatts avg supplypower from=$&period to=$&tstop
let power_mw = powerwatts*1000
print power_mw

wrdata chain.txt v(clk) v(q) v(qb)
.endc
