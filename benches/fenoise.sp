romslicer front-end noise at the preamp input, an estimate from .noise
.include cells/comparator.sp
.include cells/romslicer.sp
.include cells/preamp.sp
.include cells/strongarm.sp
.include benches/code.inc
.param cm=0.3 vd=0

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate: the noise of the squarer and level shift at the preamp input on a
* quiet input, shaped by the preamp's own response and integrated like the comparator's

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias 0 ibias dc 100u
* the source's own output resistance; without it the operating point can settle with the pin diverged
rbias ibias 0 100meg

* quiet input, real 50 ohm source on each side
vquiet quiet 0 dc 0 ac 1
rsourcep quiet inp 50
rsourcen 0 inn 50

* whole chain with the clock low, as the search sees it between decisions
xdut inp inn 0 code3 code2 code1 code0 pedestal ibias q qb vcc vdd 0 romslicer

* preamp copy at the same input bias, loaded by the latch with its clock high, for its response
vcommon common 0 {cm}
vhalfp copyp common dc {vd/2} ac 0.5
vhalfn common copyn dc {vd/2} ac 0.5
xcopy copyp copyn copyoutp copyoutn code3 code2 code1 code0 pedestal ipre vdd 0 preamp
xcopylatch copyoutp copyoutn copylatchp copylatchn vdd vdd 0 strongarm
iref ipre 0 25u

.control
set num_threads=1

* the copy takes the chain's own input bias
op
let common_v = (v(xdut.prep) + v(xdut.pren))/2
let level_v = v(xdut.prep) - v(xdut.pren)
alterparam cm = $&common_v
alterparam vd = $&level_v
reset
echo "common_v = $&common_v"

* response of the preamp, normalised to its lowest frequency
ac dec 20 1e4 1e11
let response = mag(v(copyoutp) - v(copyoutn))
let shaping = (response/response[0])^2
let dcgain = response[0]
echo "preamp_gain = $&dcgain"

* front-end spectrum at the preamp input, on the same frequencies
noise v(xdut.prep, xdut.pren) vquiet dec 20 1e4 1e11
setplot noise1
let density = onoise_spectrum^2
let shaped = density*ac1.shaping
let points = length(frequency)
let width = frequency[1,points-1] - frequency[0,points-2]
let upper = shaped[1,points-1]
let lower = shaped[0,points-2]
let area = mean(width*(upper + lower)/2)*(points - 1)
let vn_mv = 1000*sqrt(area)
let upper = density[1,points-1]
let lower = density[0,points-2]
let rawarea = mean(width*(upper + lower)/2)*(points - 1)
let unshaped_mv = 1000*sqrt(rawarea)
echo "unshaped_mv = $&unshaped_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
