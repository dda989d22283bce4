* trip point of one code with the pedestal on, by bisection around the part's quiet level
.include benches/drift_comparator.inc

* vcm, vz and code come from the bench

.control
set num_threads=1
save v(q) v(vdd)

* read at the second decision, because the first one starts from the operating point; eight steps
* over the bracket give 0.07 mV
let low = triplow
let high = triphigh
let count = 0
while count < 8
  let mid = (low + high)/2
  alterparam vz = $&mid
  reset
  tran 10p 7n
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
let trip_mv = 500*(low + high)
if trip_mv > 1000*triplow + 0.5
  if trip_mv < 1000*triphigh - 0.5
    echo "trip point = $&trip_mv mV"
  end
end
.endc
