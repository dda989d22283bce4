romslicer device voltages with an overdriven burst
.param period=4n burst=2n tstop=18n
venv env 0 pwl(0 0 4n 0 4.05n 1 5.95n 1 6n 0 12n 0 12.05n 10 13.95n 10 14n 0)
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/testbench.inc
.csparam tstop={tstop}

.control
set num_threads=1

* operating point for the source amplitude, then 40 mV and 400 mV bursts
ac lin 1 7.25g 7.25g
let pingain = mag(v(inp)-v(inn))
let sourceamp = 0.04/pingain
alterparam amp = $&sourceamp
reset

save all
tran 4p $&tstop 0 4p
let pindiff = v(inp)-v(inn)
meas tran overdrive max pindiff from=12n to=14n
let overdrive_mv = overdrive*1000
print overdrive_mv
write stress.raw
.endc
.end
