* comparator fed the preamp input of the tail run's last strong burst (levelp and leveln, written
* by the bench around vd), whose edge falls on the first edge here: the trip point at the next edge
.include benches/sensitivity_sampler.inc
.param vcm=0.31 vd=0
.csparam supply={vdd}

.save v(q)

.control
set num_threads=1
let halfsupply = supply/2

* The burst decides one at the first edge wherever the read after it does, and a read of zero
* says nothing of it.
let wrong = 0
let low = -0.02
let high = 0.12
repeat 12
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 10p 7.5n
  meas tran qfirst find v(q) at=3.9n
  meas tran qread find v(q) at=7.5n
  if qread > halfsupply
    set one = 1
  else
    set one = 0
  end
  if qfirst > halfsupply
    set previous = 1
  else
    set previous = 0
  end
  setplot const
  destroy all
  if $one = 1
    if $previous <> 1
      let wrong = wrong + 1
    end
    let high = middle
  else
    let low = middle
  end
end
let trip = (low + high)/2
let trip_mv = 1000*trip
echo "trip after strong: $&trip_mv mV, $&wrong first decisions wrong"
.endc
