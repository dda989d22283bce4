comparator decision time at 1 mV overdrive after an opposite decision
.param cm=0.25 vd=0 step=0
.include cells/comparator.sp
.include benches/comparator_tb.inc

.control
set num_threads=1
save v(q) v(clk) v(vdd)

* trip point, read at the second decision because the first one starts from the operating point
let low = -0.02
let high = 0.12
let count = 0
while count < 12
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 10p 7.5n
  let qlast = v(q)[length(v(q))-1]
  let half = v(vdd)[0]/2
  if qlast > half
    set one = 1
  else
    set one = 0
  end
  setplot const
  destroy all
  if $one = 1
    let high = mid
  else
    let low = mid
  end
  let count = count + 1
end
let trip = (low + high)/2
let trip_mv = 1000*trip
echo "trip_mv = $&trip_mv"

* two zeros at trip - 1 mV, then the timed one at trip + 1 mV
alterparam vd = $&trip
alterparam step = 1m
reset
tran 5p 12.9n
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(clk) v(q)
let half = v(vdd)[0]/2
meas tran qzero find v(q) at=8.9n
meas tran tdec trig v(clk) val=$&half td=8.5n rise=1 targ v(q) val=$&half td=8.5n rise=1
let tdec_check_ns = 1e9*tdec
echo "qzero_v = $&qzero"
echo "tdec_check_ns = $&tdec_check_ns"
.endc
.end
