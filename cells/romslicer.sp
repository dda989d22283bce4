.subckt romslicer inp inn clk code3 code2 code1 code0 pedestal ibias q qb vcc vdd gnd
xfrontend inp inn prep pren ipre ibias vcc vdd gnd frontend
xcomparator prep pren clk code3 code2 code1 code0 pedestal ipre q qb vdd gnd comparator

* pad routes and wires between blocks
xwinp inp gnd cparasitic c=10f
xwinn inn gnd cparasitic c=10f
xwprep prep gnd cparasitic c=15f
xwpren pren gnd cparasitic c=15f
xwipre ipre gnd cparasitic c=20f
.ends
