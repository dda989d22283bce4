* search mode, margin on the code pins
.param margin=1 calibrate=1
vsearch search 0 {vdd}
vmargin3 margin3 0 {vdd*(floor(margin/8)-2*floor(margin/16))}
vmargin2 margin2 0 {vdd*(floor(margin/4)-2*floor(margin/8))}
vmargin1 margin1 0 {vdd*(floor(margin/2)-2*floor(margin/4))}
vmargin0 margin0 0 {vdd*(margin-2*floor(margin/2))}

* Icarus runs once in a process and XSPICE starts it again at every analysis, so the logic is left
* out of the AC calibration and put in by the reset before the transient.
.if (calibrate == 1)
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpedestal pedestal_logic 0 0
vready ready 0 0
.else

* logic inputs
aadc [clk rstn search margin3 margin2 margin1 margin0 q]
+ [dclk drstn dsearch dmargin3 dmargin2 dmargin1 dmargin0 dq] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* threshold_search in Icarus, built by make cosim
adig [dclk drstn dsearch dmargin3 dmargin2 dmargin1 dmargin0 dq]
+ [dtrim3 dtrim2 dtrim1 dtrim0 dpedestal dready] null search_logic
.model search_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/cosim/threshold_search.vvp"]

* Every output is a flip-flop. Its clock-to-output is the kit Liberty's sg13g2_dfrbp_1 at light load,
* chosen by vdd alone because each corner has its own supply: 0.29 ns slow at 1.08 V, 0.19 ns
* typical at 1.2 V, 0.13 ns fast at 1.32 V.
.param clocktoq={vdd < 1.14 ? 290e-12 : (vdd > 1.26 ? 130e-12 : 190e-12)}
.model flop d_buffer(rise_delay={clocktoq} fall_delay={clocktoq})
aflop3 dtrim3 qtrim3 flop
aflop2 dtrim2 qtrim2 flop
aflop1 dtrim1 qtrim1 flop
aflop0 dtrim0 qtrim0 flop
aflopp dpedestal qpedestal flop
aflopr dready qready flop

* logic outputs; an unknown bit shows as vdd/2
adac [qtrim3 qtrim2 qtrim1 qtrim0 qpedestal qready] [trim3 trim2 trim1 trim0 pedestal_logic ready] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.endif

* kit buffers into the preamp, transistor netlists from the kit
xbuffer3 code3 trim3 vdd 0 sg13g2_buf_1
xbuffer2 code2 trim2 vdd 0 sg13g2_buf_1
xbuffer1 code1 trim1 vdd 0 sg13g2_buf_1
xbuffer0 code0 trim0 vdd 0 sg13g2_buf_1
xbufferp pedestal pedestal_logic vdd 0 sg13g2_buf_1

.save v(clk) v(rstn) v(q) v(qb) v(inp) v(inn) v(xdut.prep) v(xdut.pren) v(ready)
.save v(trim3) v(trim2) v(trim1) v(trim0) v(pedestal_logic)
.save v(code3) v(code2) v(code1) v(code0) v(pedestal)

.csparam tstop={tstop} period={period} highstart={highstart} lowstart={lowstart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source amplitude for 40 mV peak differential at the pins
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
alterparam calibrate = 0
reset

* a 6 ps step reads the pin peak 0.3% low and leaves the decisions, power and common mode as a
* 4 ps step has them, at two thirds of the time points
tran 6p $&tstop 0 6p
let pindiff = v(inp)-v(inn)
meas tran highpeak max pindiff from=$&highstart to=$&lowstart
meas tran lowpeak max pindiff from=$&lowstart to=$&tstop
let pin_mv = highpeak*1000
let low_pin_mv = lowpeak*1000
print pin_mv low_pin_mv

wrdata startup.txt v(clk) v(rstn) v(q) v(qb) v(ready) v(trim3) v(trim2) v(trim1) v(trim0) v(pedestal_logic) v(code3) v(code2) v(code1) v(code0) v(pedestal) v(xdut.prep) v(xdut.pren)
.endc
