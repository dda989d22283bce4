Design failures
===============

Each entry gives what failed, why, and what was done about it.
Figures are from the schematic unless an entry says otherwise.

Bias gate on the wrong node
---------------------------
The first bias cell tied the reference diode's gate to nbh alone, behind the isolation resistor.
The operating point converged without a warning to nbh near -7e17 V, because the diode had no DC path that set its gate.
The gate now sits on ibias, and nbh is reached through a resistor that carries no DC, so nbh equals the diode voltage.

Level-shift follower saturating on edges
----------------------------------------
The bypass capacitor across the series resistor pulls an edge current through the follower.
Through the 2.3 kohm collector resistor this took the follower VCE down to 0.16 V at fast_hot.
A 1 pF cmim from each collector to vcc now holds the collector during an edge.

Level-shift gain at hot
-----------------------
The shift gain is set by the sink's output resistance against the 1.2 V series drop (gain near VA / (VA + 1.2 V)).
The kit's lv NMOS gives an effective Early voltage of 3 to 5 V at 0.25 to 0.35 V of VDS, whatever its size.
A self-cascode sink (80/5 under 320/1) raised the gain to 0.91 at typical and 0.93 at slow_cold, but it stays at 0.79 to 0.84 at fast_hot, below the 0.9 of the plan.
The envelope at fast_hot is smaller by that ratio.
A lower common mode or a smaller sink makes it worse; a cascoded two-stage shift or a higher preamp common mode are the remaining options, and both change the plan.

Squarer one level below the plan
--------------------------------
The squarer gives 104.6 mV at typical for a 40 mV input, against 176 mV in the plan.
The input network passes 0.86 of the pin signal to the quad bases and 0.775 to the bottom-pair bases, and the cell delivers about 82% of the ideal tanh product for those amplitudes.
A 2 pF input capacitor gained only 7%. A 1 kohm load gave 131 mV but moved the load drop that the level-shift replica copies, so it was not taken.
The threshold code was kept at the plan's value, and the margins are those of the prbs runs.

Threshold capacitance on one side
---------------------------------
The threshold switches hung capacitance on one preamp output only, and the trip point moved from 42 mV static to 26 mV clocked.
A dummy array of switched-off sources on the other output balances it, and clocked and static trips now agree.

StrongARM kickback
------------------
The latch kicked the preamp outputs up by about 130 mV in common mode.
A 37 fF cmim on each preamp output holds it to a few millivolts, at the cost of a slower preamp output.

Decision time at slow_cold
--------------------------
At 1.08 V and -20 C the threshold sum of the 0.35 um latch devices nearly uses the supply, and regeneration slows to about 150 ps per time constant.
Dropping the pair-drain reset saved about 100 ps. Longer devices, a larger latch and a larger SR latch were slower.
The decision time is 1.27 ns against the 1.5 ns limit, above the plan's 1.0 ns.

Front-end offset over its budget
--------------------------------
With eight npn13G2 instances per quad transistor the squarer and level shift gave 15.8 mV sigma of offset at the preamp input (40 samples at typical), against 13 mV.
The squarer part alone was 15.2 mV, a little above the 14 mV that the area draw of eight instances predicts, because the bottom pair and the followers add their own share.
Each quad transistor is now sixteen instances. The offset fell to 9.2 mV sigma at slow_cold (feoffset, 40 samples), and the one level at typical fell from 104.6 to 92.7 mV (flatness at tt) from the larger quad capacitance.

Thin-oxide overstress in the SR latch
-------------------------------------
The stress bench finds 1.39 V at typical and 1.44 V at fast_hot across the upper series PMOS pair of the NOR latch.
When the reset input rises, the gate-drain capacitance of the reset-gated PMOS lifts the floating node between the two series devices by about 0.17 V above vdd, and q undershoots ground when set and reset fall.
At fast_hot vdd is itself 1.32 V, so any excursion beyond the rails breaks the limit. The StrongARM outputs also overshoot vdd by about 10 mV there.
No fix is in yet. A latch whose set and reset act only through NMOS pull-downs, with no series PMOS node left floating, is the candidate.

Small margin for a one at fast_hot
----------------------------------
At fast_hot the squarer gives 66.3 mV and the level shift passes 0.82 of it, so a one reaches about 54 mV at the preamp input (flatness at fast_hot in the sign-off run), against a trip point of 44.9 mV at code 8 (`signoff sim signoff/romslicer.toml decision --corner fast_hot`).
The prbs bench decodes without error there, but the 9 mV left is about one sigma of the front-end offset, so a fixed code leaves little yield at hot.
The causes are the low one level and the level-shift gain described above. The plan already names a start-up search for the code as the cure beyond the specification.

Decision time of the first extracted core
-----------------------------------------
The first drawn comparator gave 1.502 ns of decision time at slow_cold on its extracted netlist, against the 1.5 ns limit (`signoff run signoff/comparator.toml --only pex,spec`).
Each StrongARM output carried 13.9 fF of wiring, 5.6 fF of it to the other output, because the two outputs ran on neighbouring tracks at the least spacing in three places.
A regenerating latch sees the capacitance between its outputs about twice.
The drains of the latch PMOS and of the preamp pair now reach tracks that run over their own rows, and the clockb track lies between the two latch gate tracks.
The latch outputs came down to 10.8 and 10.6 fF with 2.6 fF between them, and the decision time to 1.432 ns at slow_cold (same command, extracted).

Buried-layer notch at a well tie
--------------------------------
The first ties of the preamp pair's n-well failed NBL.a (1 um least width of nBuLay) in the PDK's DRC deck.
The deck adds a buried layer inside every n-well wider than 3 um, 1 um in from its edge, and the ntap1 PCell draws its own.
A tie placed in a corner of the well left the two overlapping in an L with a notch narrower than 1 um.
Each tie of a wide well now sits at the middle of the well's height, so its buried layer overlaps the added one over its whole height.
