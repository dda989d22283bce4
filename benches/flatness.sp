romslicer squarer flatness from 6 to 8.5 GHz
.param freq=7.25g amp=20m drive=0.5

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg

* carrier through 50 ohm a side, with the ac source for calibration
vcarrierp carrierp 0 dc 0 sin(0 {amp} {freq})
vcarriern carriern 0 dc 0 sin(0 {-amp} {freq})
vacp carrierp sourcep dc 0 ac {drive}
vacn carriern sourcen dc 0 ac {drive} 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* whole chain with the clock low, so the level shift drives the preamp and the latch in reset
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/code.inc
.include benches/loads.inc
xdut inp inn 0 code3 code2 code1 code0 pedestal ibias q qb vcc vdd 0 romslicer
xloadq q vdd digitalload
xloadqb qb vdd digitalload

* probes into the squarer outputs, idle during the carrier runs
.param probe=0 step=0
iprobep 0 xdut.xfrontend.sqp dc 0 ac {probe} pulse(0 {step} 5n 0.1n 0.1n 256n 1)
iproben 0 xdut.xfrontend.sqn dc 0 ac {probe} 180 pulse(0 {-step} 5n 0.1n 0.1n 256n 1)

.control
set num_threads=1
option noinit
save inp inn xdut.xfrontend.sqp xdut.xfrontend.sqn xdut.prep xdut.pren

* 40 mV peak differential at the pins at each carrier
foreach f 6e9 6.5e9 7e9 7.25e9 7.5e9 8e9 8.5e9
  alterparam freq = $f
  reset
  ac lin 1 $f $f
  let pingain = mag(v(inp)-v(inn))
  let sourceamp = 0.02/pingain
  let tend = 2e-9 + floor(1e-9*$f)/$f
  set average_end = "$&tend"
  alterparam amp = $&sourceamp
  reset

  * the output pole settles to 0.2% in 2 ns, then a whole number of cycles is averaged
  tran 1p 3.2n 0 2p
  let sqdiff = v(xdut.xfrontend.sqp)-v(xdut.xfrontend.sqn)
  let prediff = v(xdut.prep)-v(xdut.pren)
  let pindiff = v(inp)-v(inn)
  meas tran pinpeak max pindiff from=2n to=$average_end
  meas tran sqdc avg sqdiff from=2n to=$average_end
  meas tran predc avg prediff from=2n to=$average_end
  let sqmv = sqdc*1000
  let premv = predc*1000
  let pinmv = pinpeak*1000
  echo "carrier $f Hz, pins $&pinmv mV peak: squarer $&sqmv mV, level shift $&premv mV"

  if $f = 7.25e9
    let one = sqmv
    let gain = predc/sqdc
    set onemv = "$&one"
    set shiftgain = "$&gain"
  end
end

let one_mv = $onemv
let shift_gain = $shiftgain
print one_mv shift_gain

* Level-shift gain from the squarer outputs to the preamp inputs, with the input drive off: in the drawn
* front end it couples into the level shift through wiring capacitance and would spoil the ratio.
alterparam probe = 1u
alterparam drive = 0
reset
ac dec 10 100k 1g
let shift = mag((v(xdut.prep)-v(xdut.pren))/(v(xdut.xfrontend.sqp)-v(xdut.xfrontend.sqn)))
meas ac gain_1m find shift at=1e6
meas ac gain_100m find shift at=1e8
let shift_gain_1m = gain_1m
let shift_gain_100m = gain_100m
let shift_step_pct = 100*(gain_100m/gain_1m-1)
let shift_flatness_pct = abs(shift_step_pct)
print shift_gain_1m shift_gain_100m shift_step_pct shift_flatness_pct
set dcgain = "$&gain_1m"

* A dense stretch of strong bursts moves the mean of the squarer outputs by about half a volt,
* so the outputs are stepped by that for 256 ns and the preamp input is read 4 ns after the
* step ends, where the next burst would be decided.
alterparam probe = 0
alterparam amp = 0
alterparam step = 243u
reset
tran 20p 300n 0 50p
let sqstep = v(xdut.xfrontend.sqp)-v(xdut.xfrontend.sqn)
let prestep = v(xdut.prep)-v(xdut.pren)
meas tran sqbefore find sqstep at=4n
meas tran sqheld find sqstep at=260n
meas tran prebefore find prestep at=4n
meas tran preafter find prestep at=265.2n
meas tran prelate find prestep at=300n
meas tran sqafter find sqstep at=265.2n
let step_mv = (sqheld-sqbefore)*1000
let tail_mv = (preafter-prebefore)*1000
let tail_late_mv = (prelate-prebefore)*1000
print step_mv tail_mv tail_late_mv

* The squarer keeps a memory of its own after the step, which the shift passes at its gain, so the
* shift's own tail is what the preamp input holds beyond that.
let shift_tail_mv = tail_mv - $dcgain*(sqafter-sqbefore)*1000
let shift_tail_abs_mv = abs(shift_tail_mv)
print shift_tail_mv shift_tail_abs_mv
.endc
.end
