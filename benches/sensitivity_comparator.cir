* comparator fed through the output resistance of the level shift: trip point after a zero and
* after a one, then the instant at which it samples, found by stepping the input from a one to a
* zero near the second decision
.include benches/sensitivity_sampler.inc
.param vcm=0.31 vd=0 first=0 above=0 below=0 tstep=20n
.csparam supply={vdd}

* vd plus first for the first decision, vd plus above from just after it until tstep, then vd
* less below. The first level ends 0.2 ns after the first edge, so the preamp has settled again
* by the second.
vlevelp levelp 0 pwl(0 {vcm+(vd+first)/2} 2.2n {vcm+(vd+first)/2} 2.25n {vcm+(vd+above)/2}
+ {tstep-10p} {vcm+(vd+above)/2} {tstep+10p} {vcm+(vd-below)/2})
vleveln leveln 0 pwl(0 {vcm-(vd+first)/2} 2.2n {vcm-(vd+first)/2} 2.25n {vcm-(vd+above)/2}
+ {tstep-10p} {vcm-(vd+above)/2} {tstep+10p} {vcm-(vd-below)/2})

.save v(q)

.control
set num_threads=1
let halfsupply = supply/2

* trip point after a zero and, where the crossings follow, after a one, read at the second
* decision, because a decision leaves the next one a memory that a constant input would split
* between the two. A first decision counts as wrong only where the read agrees with it, since far
* below or above the trip point the read alone decides.
if crossings > 0
  set expectations = ( 0 1 )
else
  set expectations = ( 0 )
end
foreach expected $expectations
  let before = 0.01*$expected - 0.005
  alterparam first = $&before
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
    if $one = $expected
      if $previous <> $expected
        let wrong = wrong + 1
      end
    end
    if $one = 1
      let high = middle
    else
      let low = middle
    end
  end
  let trip = (low + high)/2
  let trip_mv = 1000*trip
  echo "trip after $expected: $&trip_mv mV, $&wrong first decisions wrong"
end

* sampling instant, after a one: a step after it leaves a one, a step before it a zero; the step
* down to three times the overdrive crosses later, and the two times give the pole and the instant
if crossings > 0
  alterparam vd = $&trip
  alterparam first = 5m
  alterparam above = 5m
  foreach below 5m 15m
    alterparam below = $below
    let early = 4.3e-9
    let late = 6.5e-9
    repeat 10
      let middle = (early + late)/2
      alterparam tstep = $&middle
      reset
      tran 5p 7.5n
      meas tran qread find v(q) at=7.5n
      if qread > halfsupply
        set one = 1
      else
        set one = 0
      end
      setplot const
      destroy all
      if $one = 1
        let late = middle
      else
        let early = middle
      end
    end
    let crossing_ps = 1e12*((early + late)/2 - 6e-9)
    echo "crossing below $below: $&crossing_ps ps"
  end
end
.endc
