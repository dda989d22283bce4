comparator decision time at 1 mV overdrive, q rising after zeros and q falling after ones
.param cm=0.25 vd=0 step=0
.include cells/comparator.sp
.include benches/comparator_tb.inc

.control
set num_threads=1
save v(q) v(clk) v(vdd)

* the latch remembers its last decision for about a millivolt, so each sense gets its own trip
* point. The read decision is the third, because the first starts from the operating point, and
* the two before it lie 2 mV on the other side, as in the timed run.
let tdec_rise_ns = 0
let tdec_fall_ns = 0
let good = 0
* q rising after zeros, then q falling after ones
foreach sense 1 -1
  let direction = $sense
  let shift = 0.001*direction
  let low = -0.02
  let high = 0.12
  let steps = 12
  if direction < 0
    let low = trip - 0.002
    let high = trip + 0.006
    let steps = 8
  end
  let bracket_low = low
  let bracket_high = high
  let before_low = -1
  let before_high = -1
  let count = 0
  while count < steps
    let mid = (low + high)/2
    let offset = mid - shift
    alterparam vd = $&offset
    alterparam step = $&shift
    reset
    tran 10p 11n
    let half = v(vdd)[0]/2
    meas tran qearlier find v(q) at=8.9n
    let qlast = v(q)[length(v(q))-1]
    set one = 0
    if qlast > half
      set one = 1
    end
    set earlier = 0
    if qearlier > half
      set earlier = 1
    end
    setplot const
    destroy all
    if $one = 1
      let high = mid
      let before_high = $earlier
    else
      let low = mid
      let before_low = $earlier
    end
    let count = count + 1
  end

  * both ends of the final bracket must follow a decision of the other sense
  let expected = (1 - direction)/2
  let wrong = (before_low ne expected) + (before_high ne expected)
  let trip = (low + high)/2
  let trip_mv = 1000*trip
  let inside = (low gt bracket_low) & (high lt bracket_high)
  if direction > 0
    echo "trip after zeros: $&trip_mv mV, $&wrong earlier decisions wrong"
  else
    echo "trip after ones: $&trip_mv mV, $&wrong earlier decisions wrong"
  end
  if (wrong eq 0) & inside
    if direction > 0
      echo "trip_after_zero_mv = $&trip_mv"
    else
      echo "trip_after_one_mv = $&trip_mv"
    end
  else
    echo "trip point not bisected after decisions of the other sense"
  end

  * two decisions 1 mV on the other side of the trip point, then the timed one 1 mV beyond it
  alterparam vd = $&trip
  alterparam step = $&shift
  reset
  tran 5p 12.9n
  set wr_singlescale
  set wr_vecnames
  let half = v(vdd)[0]/2
  meas tran qbefore find v(q) at=8.9n
  meas tran qafter find v(q) at=12.8n
  if direction > 0
    wrdata decision_rise.txt v(clk) v(q)
    meas tran tdec_rise trig v(clk) val=$&half td=8.5n rise=1 targ v(q) val=$&half td=8.5n rise=1
    let settled = (qbefore lt half) & (qafter gt half)
    let seconds = tdec_rise
  else
    wrdata decision_fall.txt v(clk) v(q)
    meas tran tdec_fall trig v(clk) val=$&half td=8.5n rise=1 targ v(q) val=$&half td=8.5n fall=1
    let settled = (qbefore gt half) & (qafter lt half)
    let seconds = tdec_fall
  end
  set timed = $&settled
  set nanoseconds = 0
  if settled
    let nanoseconds = 1e9*seconds
    set nanoseconds = $&nanoseconds
  end
  setplot const
  destroy all
  if $timed = 1
    if direction > 0
      let tdec_rise_ns = $nanoseconds
      echo "tdec_rise_ns = $&tdec_rise_ns"
    else
      let tdec_fall_ns = $nanoseconds
      echo "tdec_fall_ns = $&tdec_fall_ns"
    end
    let good = good + ((wrong eq 0) & inside)
  else
    echo "q did not start from the other sense or did not change at the timed edge"
  end
end

* the row takes the slower sense, and no figure unless both were timed as intended
if good eq 2
  if tdec_fall_ns > tdec_rise_ns
    echo "tdec_ns = $&tdec_fall_ns"
    echo "decision time set by q falling"
  else
    echo "tdec_ns = $&tdec_rise_ns"
    echo "decision time set by q rising"
  end
end
.endc
.end
