* comparator fed through the output network of the level shift, with its code and pedestal pins
* driven through kit buffers: the trip point one and two periods after a code step at the first
* edge and at the same code held still, and at code 0 with the pedestal on
.include benches/loads.inc
.param vcm=0.31 vd=0 first=-5m before=15 after=7 pedestalon=0 clocktoq=0.2n reads=1
.param stepfrom=15 stepto=7 lead=-5m extras=1
.csparam supply={vdd} stepfrom={stepfrom} stepto={stepto} lead={lead} extras={extras}

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg
xbias ibias nbh ipre vcc vdd 0 bias

* vd plus first up to the edge before the read decision, then vd
.param moveat={2.2n+4n*(reads-1)}
vlevelp levelp 0 pwl(0 {vcm+(vd+first)/2} {moveat} {vcm+(vd+first)/2} {moveat+50p} {vcm+vd/2})
vleveln leveln 0 pwl(0 {vcm-(vd+first)/2} {moveat} {vcm-(vd+first)/2} {moveat+50p} {vcm-vd/2})
rfollowerp levelp inp 150
rfollowern leveln inn 150

* clock rising through mid-supply at 2, 6 and 10 ns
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
if extras > 0
  alterparam before = 15
  alterparam after = 7
  reset
  tran 10p 3.5n
  meas tran codedelay trig v(clk) val=$&halfsupply rise=1 targ v(code3) val=$&halfsupply fall=1
  let code_delay_ps = 1e12*codedelay
  echo "code delay: $&code_delay_ps ps"
  setplot const
  destroy all
end

* Trip point after zeros at the read decision, one and two periods after the first edge: the final
* code held (cases 1 and 3), stepped at the first edge (cases 2 and 4), and code 0 with the
* pedestal (case 5). The input steps to vd after the edge before the read, so every earlier
* decision is a zero.
alterparam first = $&lead
let reads = 1
let codefrom = stepfrom
let codeto = stepto
let withpedestal = 0
let earlier = 3.9n
let readat = 7.5n
let transtop = 7.5n
let centre = 0
let qsecond = 0
foreach case 1 2 3 4 5
  let reads = 1 + floor(($case - 1)/2)
  let codefrom = stepto
  if $case = 2 | $case = 4
    let codefrom = stepfrom
  end
  let codeto = stepto
  let withpedestal = 0
  if $case = 5
    let codefrom = 0
    let codeto = 0
    let withpedestal = 1
    let reads = 1
  end
  if $case < 5 | extras > 0
    alterparam before = $&codefrom
    alterparam after = $&codeto
    alterparam pedestalon = $&withpedestal
    alterparam reads = $&reads
    let readat = 3.5n + 4n*reads
    let transtop = readat

    * bracket of 120 mV about the trip point expected from an LSB near 6 mV and a pedestal near 32 mV
    let centre = 6m*codeto - 32m*withpedestal
    let wrong = 0
    let low = centre - 60m
    let high = centre + 60m
    let count = 0
    repeat 12
      let middle = (low + high)/2
      let count = count + 1
      alterparam vd = $&middle
      reset
      tran 10p $&transtop
      meas tran qfirst find v(q) at=$&earlier
      let qsecond = 0
      if reads > 1
        meas tran qtwo find v(q) at=7.9n
        let qsecond = qtwo
      end
      meas tran qread find v(q) at=$&readat

      * every earlier decision must be a zero once the bracket is within 1.9 mV of the trip point
      if qfirst > halfsupply | qsecond > halfsupply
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
    if $case = 5
      echo "code 0 with the pedestal: $&trip_mv mV, $&wrong earlier decisions wrong"
    else
      echo "code $&codefrom to $&codeto, read $&reads: $&trip_mv mV, $&wrong earlier decisions wrong"
    end
  end
end
.endc
