two followers and a mos pair, for the flattening tests
.subckt follower in out vcc gnd
xq1 vcc in out gnd npn13G2 Nx=1  ; unit
xr1 out gnd gnd rppd w=1u l=4u
.ends
.include chain_pair.inc
xa inp a vcc 0 follower
xb inn b vcc 0 follower
+ 
xp a b d vdd 0 pair
.control
tran 1p 1n
.endc
.end
