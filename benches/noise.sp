comparator input-referred noise, an estimate from .noise
.param cm=0.25 vd=0
.include cells/preamp.sp
.include cells/strongarm.sp

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate: the preamp noise at the trip point, integrated over its own
* bandwidth with the latch as load, plus the latch input pair integrated over a 150 ps
* window and divided by the preamp gain

vdd vdd 0 {vdd}
iref ipre 0 25u

.include benches/code.inc

* input through noiseless source resistors, so only the comparator counts
vcommon common 0 {cm}
vhalfp sourcep common dc {vd/2} ac 1
vhalfn common sourcen dc {vd/2}
rsourcep sourcep inp 5k noisy=0
rsourcen sourcen inn 5k noisy=0

* preamp loaded by the latch with its clock high
xpreamp inp inn preoutp preoutn code3 code2 code1 code0 pedestal ipre vdd 0 preamp
xstrongarm preoutp preoutn latchp latchn vdd vdd 0 strongarm
xwirep preoutp 0 cparasitic c=8f
xwiren preoutn 0 cparasitic c=8f

* latch input pair at its evaluation bias, a 1 kohm and 75 fF drain load gives the
* noise bandwidth of a 150 ps integration window (1/(4 R C) = 1/(2 T))
vlatchtail latchtail 0 {vdd-0.04}
vlatchgatep latchgatep 0 dc 0.3 ac 1
vlatchgaten latchgaten 0 0.3
vlatchdrain latchdrain 0 0.4
xpairp pairdrainp latchgatep latchtail latchtail sg13_lv_pmos w=12u l=0.35u ng=3
xpairn pairdrainn latchgaten latchtail latchtail sg13_lv_pmos w=12u l=0.35u ng=3
rpairp pairdrainp latchdrain 1k noisy=0
rpairn pairdrainn latchdrain 1k noisy=0
cpairp pairdrainp 0 75f
cpairn pairdrainn 0 75f

.control
set num_threads=1

* static trip point at the chosen code, where the preamp outputs balance
dc vhalfp -0.02 0.1 0.0002
meas dc balance when v(preoutp)=v(preoutn)
let trip_mv = 1000*balance
echo "trip_static_mv = $&trip_mv"
alterparam vd = $&balance
reset
op
let preamp_cm = (v(preoutp) + v(preoutn))/2
echo "preamp_out_cm_v = $&preamp_cm"

* preamp
noise v(preoutp, preoutn) vhalfp dec 20 1e4 1e11
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain = $&gain
setplot noise2
let preamp_mv = 1000*onoise_total/$gain
set preamp_mv = $&preamp_mv
echo "preamp_gain = $gain"
echo "preamp_vn_mv = $preamp_mv"

* latch input pair
noise v(pairdrainp, pairdrainn) vlatchgatep dec 20 1e4 1e11
setplot noise3
let pairgain = onoise_spectrum[0]/inoise_spectrum[0]
set pairgain = $&pairgain
setplot noise4
let latch_mv = 1000*onoise_total/$pairgain
set latch_mv = $&latch_mv
echo "latch_vn_mv = $latch_mv"

let vn_mv = sqrt($preamp_mv^2 + ($latch_mv/$gain)^2)
echo "vn_mv = $&vn_mv"
.endc
.end
