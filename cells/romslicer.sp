.subckt romslicer inp inn clk code3 code2 code1 code0 pedestal ibias q qb vcc vdd gnd
xsquarer inp inn sqp sqn nbh vcc gnd squarer
xlevelshift sqp sqn prep pren nbh vcc vdd gnd levelshift
xbias ibias nbh ipre vcc vdd gnd bias
xcomparator prep pren clk code3 code2 code1 code0 pedestal ipre q qb vdd gnd comparator

* wire between blocks
xwsqp sqp gnd cparasitic c=10f
xwsqn sqn gnd cparasitic c=10f
xwprep prep gnd cparasitic c=15f
xwpren pren gnd cparasitic c=15f
xwnbh nbh gnd cparasitic c=20f
xwipre ipre gnd cparasitic c=20f
.ends
