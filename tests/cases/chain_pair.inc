.subckt pair ga gb tail vdd gnd
xm1 da ga tail gnd sg13_lv_nmos w=1u l=1u
xm2 db gb tail gnd sg13_lv_nmos w=1u l=1u $ matched
xt tail vdd gnd gnd sg13_hv_nmos w=1u l=1u
xw1 da gnd cparasitic c=1f
.ends
