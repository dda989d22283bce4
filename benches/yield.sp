romslicer yield: worst front-end levels of one sample into the comparator
.include benches/stimulus/yield.inc
.include benches/testbench.inc
.csparam period={period} burst={burst} bursttstop={bursttstop} leveltstop={leveltstop} supply={vdd}
.param vone=0.1 vzero=0 vcm=0.25

* second comparator with its own bias, fed the worst levels through the level shift's resistance
ibiaslevel 0 ibiaslevel dc 100u
xbiaslevel ibiaslevel nbhlevel iprelevel vcc vdd 0 bias
rlevelp levelp levelinp 5k
rleveln leveln levelinn 5k
xlevel levelinp levelinn clk code3 code2 code1 code0 iprelevel qlevel qblevel vdd 0 comparator
xloadqlevel qlevel vdd digitalload
xloadqblevel qblevel vdd digitalload

.save v(clk) v(inp) v(inn) v(xdut.prep) v(xdut.pren) v(qlevel) v(qblevel)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* front end of this sample: 40 mV bursts at the pins
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset
tran 4p $&bursttstop 0 4p

* levels at the clock edges, first bit skipped
compose sent values 0 1 1 0 1 0 0 1 0
let vdiff = v(xdut.prep)-v(xdut.pren)
let vcommon = (v(xdut.prep)+v(xdut.pren))/2
let onelow = 1
let zerohigh = -1
let index = 1
while index < length(sent)
  let at = index*period + burst
  meas tran level find vdiff at=$&at
  if sent[index] > 0.5
    if level < onelow
      let onelow = level
    end
  else
    if level > zerohigh
      let zerohigh = level
    end
  end
  let index = index + 1
end
meas tran common avg vcommon from=$&period to=$&bursttstop
let one_mv = onelow*1000
let zero_mv = zerohigh*1000
print one_mv zero_mv

* vectors belong to one analysis, so the levels are kept as variables
set one = $&onelow
set zero = $&zerohigh
let halfsupply = supply/2
set threshold = $&halfsupply
let start = zerohigh - 0.1
set low = $&start
let start = onelow + 0.1
set high = $&start

* 16 bits of those levels, front end idle
alterparam amp = 0
alterparam vone = $one
alterparam vzero = $zero
alterparam vcm = $&common
reset
tran 20p $&leveltstop
wrdata yield.txt v(clk) v(qlevel) v(qblevel)

* trip point of the level comparator, for the margin
let twoperiods = 2*period + burst + 0.2n
set stop = $&twoperiods
let readtime = 2*period + burst - 50p
set readat = $&readtime
repeat 10
  let middle = ($low + $high)/2
  set middlevalue = $&middle
  alterparam vone = $middlevalue
  alterparam vzero = $middlevalue
  reset
  tran 20p $stop
  meas tran qread find v(qlevel) at=$readat
  if qread > $threshold
    set high = $middlevalue
  else
    set low = $middlevalue
  end
end
let trip_mv = ($low + $high)/2*1000
let margin_mv = $one*1000 - trip_mv
let zeromargin = trip_mv - $zero*1000
if zeromargin < margin_mv
  let margin_mv = zeromargin
end
print trip_mv margin_mv
.endc
.end
