* search mode with a held code: code and amplitude come from the bench

* trim and pedestal at the kit buffers' inputs, where the logic's flip-flops drive them after ready
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vpedestal pedestal_logic 0 {vdd}

* kit buffers into the preamp, transistor netlists from the kit
xbuffer3 code3 trim3 vdd 0 sg13g2_buf_1
xbuffer2 code2 trim2 vdd 0 sg13g2_buf_1
xbuffer1 code1 trim1 vdd 0 sg13g2_buf_1
xbuffer0 code0 trim0 vdd 0 sg13g2_buf_1
xbufferp pedestal pedestal_logic vdd 0 sg13g2_buf_1

.save v(clk) v(q) v(qb) v(inp) v(inn) v(xdut.prep) v(xdut.pren)
.save v(trim3) v(trim2) v(trim1) v(trim0) v(pedestal_logic)
.save v(code3) v(code2) v(code1) v(code0) v(pedestal)

.csparam tstop={tstop} burststart={burststart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source amplitude for 40 mV peak differential at the pins
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset

* the startup deck's step, so that both ends see the same truncation of the one level
tran 6p $&tstop 0 6p
let pindiff = v(inp)-v(inn)
meas tran burstpeak max pindiff from=$&burststart to=$&tstop
let pin_mv = burstpeak*1000
print pin_mv

wrdata held.txt v(clk) v(q) v(qb) v(trim3) v(trim2) v(trim1) v(trim0) v(pedestal_logic) v(code3) v(code2) v(code1) v(code0) v(pedestal) v(xdut.prep) v(xdut.pren)
.endc
