.subckt frontend inp inn outp outn ipre ibias vcc vdd gnd
xsquarer inp inn sqp sqn nbh vcc gnd squarer
xlevelshift sqp sqn outp outn nbh vcc vdd gnd levelshift
xbias ibias nbh ipre vcc vdd gnd bias
.ends frontend
