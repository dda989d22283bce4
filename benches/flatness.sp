romslicer squarer flatness from 6 to 8.5 GHz
.param freq=7.25g amp=20m

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u

* carrier through 50 ohm a side, with the ac source for calibration
vcarrierp carrierp 0 dc 0 sin(0 {amp} {freq})
vcarriern carriern 0 dc 0 sin(0 {-amp} {freq})
vacp carrierp sourcep dc 0 ac 0.5
vacn carriern sourcen dc 0 ac 0.5 180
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

.control
set num_threads=1
option noinit
save inp inn xdut.sqp xdut.sqn xdut.prep xdut.pren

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
  let sqdiff = v(xdut.sqp)-v(xdut.sqn)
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
.endc
.end
