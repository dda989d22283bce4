* comparator of one sample, fed the worst levels of its front end
.include benches/stimulus/yield_levels.inc
.include benches/code.inc
.include benches/loads.inc
.csparam leveltstop={leveltstop} period={period} burst={burst} supply={vdd}

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg
xbias ibias nbh ipre vcc vdd 0 bias

* the levels through the output followers' emitter resistance (125 to 360 ohm over the corners)
rfollowerp levelp inp 150
rfollowern leveln inn 150

vclock clocksource 0 pulse(0 {vdd} {burst-25p} 50p 50p {period/2-50p} {period})
rclock clocksource clk 50

xlevel inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd 0 comparator
xloadq q vdd digitalload
xloadqb qb vdd digitalload

.save v(clk) v(q) v(qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let stop = 2*period + burst + 0.2n
let readat = 2*period + burst - 50p
let halfsupply = supply/2
let low = triplow
let high = triphigh

* the levels hold still between bit edges, so the truncation error sets the step up to 100 ps.
* Every decision and trip point of the 40 slow_cold samples and the three corners is that of 20 ps
* steps, at half the time points.
tran 20p $&leveltstop 0 100p
wrdata levels.txt v(clk) v(q) v(qb)
setplot const
destroy all

* trip point by bisection, read at the second decision
if bisect > 0
repeat 9
  let middle = (low + high)/2
  alterparam vone = $&middle
  alterparam vzero = $&middle
  reset
  tran 20p $&stop 0 100p
  meas tran qread find v(q) at=$&readat
  if qread > halfsupply
    set one = 1
  else
    set one = 0
  end
  setplot const
  destroy all
  if $one = 1
    let high = middle
  else
    let low = middle
  end
end
let trip_mv = 1000*(low + high)/2
echo "trip point: $&trip_mv mV"
end
.endc
