comparator input-referred offset by bisection at code 0
.param cm=0.25 vd=0 step=0
.include cells/comparator.sp
.include benches/comparator_tb.inc

.control
set num_threads=1
save v(q) v(clk) v(vdd)
alterparam code = 0

* read at the second decision, because the first one starts from the operating point. Eight
* steps over 40 mV, about twelve sigma of the offset, give 0.16 mV.
* time steps of up to 20 ps leave every offset within one bisection step of 10 ps time steps.
* At 40 ps the first decision turned in one sample and moved its offset by 0.9 mV.
let bracket = 0.02
let low = -bracket
let high = bracket
let count = 0
while count < 8
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 10p 7n 0 20p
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
* an offset outside the bracket gives no figure, so the row fails rather than read the edge
let offset_mv = 500*(low + high)
if abs(offset_mv) < 1000*bracket - 0.5
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside the bisection bracket: $&offset_mv mV"
end
.endc
.end
