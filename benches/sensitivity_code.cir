* comparator fed through the output network of the level shift, with its code and pedestal pins
* driven through kit buffers: the trip point at one code held still, at the same code one period
* after a step down from a higher one, and at code 0 with the pedestal on
.include benches/loads.inc
.param vcm=0.31 vd=0 first=-5m before=15 after=7 pedestalon=0 clocktoq=0.2n
.csparam supply={vdd} clocktoq={clocktoq}

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ibias 0 ibias dc 100u
xbias ibias nbh ipre vcc vdd 0 bias

* vd plus first for the first decision, then vd
vlevelp levelp 0 pwl(0 {vcm+(vd+first)/2} 2.2n {vcm+(vd+first)/2} 2.25n {vcm+vd/2})
vleveln leveln 0 pwl(0 {vcm-(vd+first)/2} 2.2n {vcm-(vd+first)/2} 2.25n {vcm-vd/2})
rfollowerp levelp emitterp 150
rfollowern leveln emittern 150
rshiftp emitterp inp 5k
rshiftn emittern inn 5k
cbypassp emitterp inp 15p
cbypassn emittern inn 15p

* clock rising through mid-supply at 2 ns and 6 ns
vclock clocksource 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclock clocksource clk 50

* code register outputs, stepping one flip-flop delay after the first edge
.param stepat={2n+clocktoq}
vbit3 bit3 0 pwl(0 {vdd*(floor(before/8)-2*floor(before/16))} {stepat-25p} {vdd*(floor(before/8)-2*floor(before/16))}
+ {stepat+25p} {vdd*(floor(after/8)-2*floor(after/16))})
vbit2 bit2 0 pwl(0 {vdd*(floor(before/4)-2*floor(before/8))} {stepat-25p} {vdd*(floor(before/4)-2*floor(before/8))}
+ {stepat+25p} {vdd*(floor(after/4)-2*floor(after/8))})
vbit1 bit1 0 pwl(0 {vdd*(floor(before/2)-2*floor(before/4))} {stepat-25p} {vdd*(floor(before/2)-2*floor(before/4))}
+ {stepat+25p} {vdd*(floor(after/2)-2*floor(after/4))})
vbit0 bit0 0 pwl(0 {vdd*(before-2*floor(before/2))} {stepat-25p} {vdd*(before-2*floor(before/2))}
+ {stepat+25p} {vdd*(after-2*floor(after/2))})
vpedestalbit pedestalbit 0 {vdd*pedestalon}

* kit buffers into the preamp switches
xbuffer3 code3 bit3 vdd 0 sg13g2_buf_1
xbuffer2 code2 bit2 vdd 0 sg13g2_buf_1
xbuffer1 code1 bit1 vdd 0 sg13g2_buf_1
xbuffer0 code0 bit0 vdd 0 sg13g2_buf_1
xbufferpedestal pedestal pedestalbit vdd 0 sg13g2_buf_1

xlevel inp inn clk code3 code2 code1 code0 pedestal ipre q qb vdd 0 comparator
xloadq q vdd digitalload
xloadqb qb vdd digitalload

.save v(q) v(clk) v(code3)

.control
set num_threads=1
let halfsupply = supply/2

* delay from the clock edge to the buffered code pin, on a step that turns bit 3 off
alterparam before = 15
alterparam after = 7
reset
tran 10p 3.5n
meas tran codedelay trig v(clk) val=$&halfsupply rise=1 targ v(code3) val=$&halfsupply fall=1
let code_delay_ps = 1e12*codedelay
echo "code delay: $&code_delay_ps ps"
setplot const
destroy all

* trip point after a zero at the second decision: code 7 held (case 1), code 7 one period after
* code 15 (case 2), code 0 with the pedestal (case 3)
foreach case 1 2 3
  if $case = 1
    alterparam before = 7
    alterparam after = 7
    alterparam pedestalon = 0
  end
  if $case = 2
    alterparam before = 15
    alterparam after = 7
    alterparam pedestalon = 0
  end
  if $case = 3
    alterparam before = 0
    alterparam after = 0
    alterparam pedestalon = 1
  end
  let wrong = 0
  let low = -0.06
  let high = 0.08
  let count = 0
  repeat 12
    let middle = (low + high)/2
    let count = count + 1
    alterparam vd = $&middle
    reset
    tran 10p 7.5n
    meas tran qfirst find v(q) at=3.9n
    meas tran qread find v(q) at=7.5n

    * the first decision must be a zero once the bracket is within 2.2 mV of the trip point
    if qfirst > halfsupply
      if count > 6
        let wrong = wrong + 1
      end
    end
    if qread > halfsupply
      let high = middle
    else
      let low = middle
    end
    setplot const
    destroy all
  end
  let trip_mv = 500*(low + high)
  echo "code trip $case: $&trip_mv mV, $&wrong first decisions wrong"
end
.endc
