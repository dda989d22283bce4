* digital input load on each output
.subckt digitalload in vdd
xmp out in vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xmn out in 0 0 sg13_lv_nmos w=0.55u l=0.13u
cwire in 0 2f
.ends
