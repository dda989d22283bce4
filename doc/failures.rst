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
The Early-voltage reading was wrong at fast_hot. The self-cascode node had risen there and left the upper device too little VDS, as found under One-level margin over the corners, where the lower devices were widened.

Squarer one level below the plan
--------------------------------
The squarer gives 104.6 mV at typical for a 40 mV input, against 176 mV in the plan.
The input network passes 0.86 of the pin signal to the quad bases and 0.775 to the bottom-pair bases, and the cell delivers about 82% of the ideal tanh product for those amplitudes.
A 2 pF input capacitor gained only 7%. A 1 kohm load gave 131 mV but moved the load drop that the level-shift replica copies, so it was not taken.
The threshold code was kept at the plan's value, and the margins are those of the prbs runs.
Both changes were taken later, with the replica units lengthened to follow the load, as described under One-level margin over the corners.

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
It was brought down later by a new SR latch and shorter latch pairs, as described in the entries below.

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
The latch was later replaced, as described under SR latch with every source on a rail.

Small margin for a one at fast_hot
----------------------------------
At fast_hot the squarer gives 66.3 mV and the level shift passes 0.82 of it, so a one reaches about 54 mV at the preamp input (flatness at fast_hot in the sign-off run), against a trip point of 44.9 mV at code 8 (`signoff sim signoff/romslicer.toml decision --corner fast_hot`).
The prbs bench decodes without error there, but the 9 mV left is about one sigma of the front-end offset, so a fixed code leaves little yield at hot.
The causes are the low one level and the level-shift gain described above. They were mended at their cause, as described under One-level margin over the corners.

SR latch drivers gated by the latch outputs
-------------------------------------------
The first replacement for the NOR latch drove q and qb through one PMOS pull-up and one NMOS pull-down each, with the pull-downs gated straight from the StrongARM outputs.
The gate capacitance of a pull-down depends on whether its drain is high or low, so the StrongARM load followed the state of q and the next decision leaned towards the opposite bit by about 1 mV.
At fast_hot the decision bench found a one at the trip point minus 1 mV, and its measure of the decision time found no rising q (`signoff sim signoff/romslicer.toml decision --corner fast_hot`, schematic).
The StrongARM outputs now drive two inverters only, and the pull-downs are gated from a second pair of inverters. The trip point came back to 44.8 mV at fast_hot, and the second decision no longer depends on the first.

SR latch with every source on a rail
------------------------------------
The NOR latch is replaced by cross-coupled keepers that are set by a PMOS pull-up and an NMOS pull-down on each output, with every device source on vdd or ground.
No internal node is left floating, and q no longer undershoots ground by 117 mV.
The faster latch also shortens the decision. In the first design the StrongARM output crossed half the supply 0.83 ns after the clock and q 1.28 ns after it at slow_cold, so the NOR latch and its input buffers took 0.44 ns (internal nodes of the decision bench at slow_cold, schematic).
With the new latch the decision time fell from 1.278 to 1.024 ns at slow_cold (`signoff sim signoff/romslicer.toml decision --corner slow_cold`, schematic).

Decision time, shorter latch pairs
----------------------------------
The latch pairs were 0.35 um long for their lower threshold at 1.08 V, but shorter pairs regenerate faster there.
Dropping the latch pairs from 0.35 to 0.2 um and widening the input pair from 8 to 12 um cut the decision time at slow_cold from 1.024 to 0.777 ns (decision bench, schematic).
Latch pairs of 0.13 um gave 0.736 ns, but the sharper edges pushed the SR latch inputs further past vdd, so 0.2 um was kept.
The comparator offset fell from 2.08 to 1.92 mV sigma over 40 samples at slow_cold, because the larger input pair outweighs the smaller latch devices (`signoff sim signoff/romslicer.toml offset --corner slow_cold --samples 40`, schematic).

Rail excursions at fast_hot
---------------------------
At fast_hot vdd is itself 1.32 V, so a node that passes either rail by any amount breaks the thin-oxide limit.
The first design reached 1.4367 V in the stress bench at fast_hot (`signoff sim signoff/romslicer.toml stress --corner fast_hot`, schematic).
With the new SR latch and the first change below it reached 1.3627 V, and 1.3592 V after the latch-pair change, with every excursion caused by a CMOS edge coupling through gate-drain capacitance.
The following changes were tried, each in that bench at fast_hot on the schematic:

1. Clock-buffer PMOS of 1 instead of 8 um, so that clockb rises slowly and the tail turns off without being kicked above vdd. The tail overshoot fell from 114 to 28 mV, and the decision did not slow. Kept.
2. A separate inverter from clk for the reset gates, so that the outputs are released more gently at the start of evaluation. It gave 1.3622 V against 1.3592 V, because the new gate node passed vdd by 39.7 mV itself. Not kept.
3. A 40 fF cmim from the tail to vdd. It gave 1.3586 V against 1.3592 V, because the clock buffer output still set the figure. Not kept.
4. Reset NMOS of 0.3 instead of 0.5 um, for less gate charge on the outputs. It gave 1.3604 V, and the outputs were no longer fully reset, so the trip point at slow_cold moved from 40.1 to 41.8 mV (decision bench). Not kept.
5. Clock-buffer NMOS of 2 instead of 4 um, so that the 50 ps clk edge kicks clockb less. The clockb overshoot fell from 39.2 to 29.0 mV and the figure from 1.3592 to 1.3523 V, for 28 ps of decision time at slow_cold. Kept.
6. q and qb drivers of half the width, for slower q edges. It gave 1.3510 V, at 58 ps of decision time, and the SR latch input inverters then set the figure at 31 mV past vdd. Not kept.

The figure of 1.3523 V is now set by the testbench load on qb, whose output passes ground by 32 mV on each qb edge, and the worst device of the comparator itself sees 1.3516 V.
A single kit inverter of the load's size, driven by a ramp at fast_hot, passes vdd at its output by 32.9 mV for a 50 ps ramp, 12.0 mV for 200 ps, 5.0 mV for 500 ps and still 1.2 mV for 2 ns (a lone inverter with ideal ramps, ff, 1.32 V, 85 C, schematic).
Every CMOS edge of useful speed therefore leaves a residue beyond the rails at vdd = 1.32 V, and the row stays unmet at fast_hot with 1.3523 V. It is met at tt with 1.2452 V and at slow_cold with 1.1832 V.
The attempts that were not kept, and the track change under Inverter input beside its output, are recorded one to a file in doc/attempts, which the thin_oxide row names.

Decision time of the first extracted core
-----------------------------------------
The first drawn comparator gave 1.502 ns of decision time at slow_cold on its extracted netlist, against the 1.5 ns limit (`signoff run signoff/comparator.toml --only pex,spec`).
Each StrongARM output carried 13.9 fF of wiring, 5.6 fF of it to the other output, because the two outputs ran on neighbouring tracks at the least spacing in three places.
A regenerating latch sees the capacitance between its outputs about twice.
The drains of the latch PMOS and of the preamp pair now reach tracks that run over their own rows, and the clockb track lies between the two latch gate tracks.
The latch outputs came down to 10.8 and 10.6 fF with 2.6 fF between them, and the decision time to 1.432 ns at slow_cold (same command, extracted).

One-level margin over the corners
---------------------------------
With code 8 the first release left 7 mV between the one level at the preamp input at the clock edge and the trip point at fast_hot, and 15 of 40 mismatch samples decoded there.
Three causes were found in operating-point and AC runs of the squarer and level shift alone, with the flatness bench's sources and loads (schematic).
The squarer gain goes as I RL / VT², so it falls by about half from slow_cold to fast_hot while the trip point rises by 13%.
The 1 pF input capacitors passed only 0.83 of the pin signal to the quad bases, against the capacitance of 32 quad instances on each base node.
At fast_hot the self-cascode node of the level-shift sink rose to 0.25 V and left 0.09 V across the upper device, so the gate capacitance of the long lower device loaded the output and the shift gain fell to 0.82 at 100 MHz.

The loads went from 800 ohm to 1.03 kohm, with the replica load units lengthened to match and the load capacitors cut to 200 fF to hold the pole (in the same AC runs 460 MHz at tt, 390 MHz at slow_cold, 556 MHz at fast_hot).
The input capacitors went to 3 pF, the lower sink devices from 80/5 to 160/5, which holds the self-cascode node at 0.16 V at fast_hot, and the shift bypass capacitors from 4.7 to 7 pF.
The wider lower device costs cascode gain at low frequency, so the shift gain below 1 MHz in the same AC runs is now 0.86 to 0.88 at every corner (0.79 to 0.93 before), against 0.93 to 0.95 at 100 MHz.
The threshold code stays at 8.
The figures below are from the schematic, the squarer output and shift gain from `signoff sim signoff/romslicer.toml flatness --corner CORNER` and the levels at the clock edge from `signoff sim signoff/romslicer.toml yield --corner CORNER --samples 0`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Squarer one, mV
     - Shift gain
     - One at preamp, mV
     - Highest zero, mV
     - Trip, mV
     - One margin, mV
     - Zero margin, mV
   * - slow_cold
     - 183.1
     - 0.949
     - 166.8
     - -1.0
     - 39.3
     - 127.5
     - 40.2
   * - tt
     - 140.0
     - 0.944
     - 126.8
     - -0.7
     - 42.1
     - 84.7
     - 42.8
   * - fast_hot
     - 100.8
     - 0.928
     - 89.5
     - -0.6
     - 45.7
     - 43.8
     - 46.3

With 40 mismatch samples the yield bench decodes in 40 of 40 at fast_hot (least margin 20.8 mV, lowest one 71.2 mV, highest zero 17.3 mV) and 40 of 40 at tt (least margin 22.7 mV), from `signoff sim signoff/romslicer.toml yield --corner CORNER --samples 40` on the schematic.
The least margin is 35.2 mV at code 7 (zero at slow_cold), 40.2 mV at code 8 and 38.7 mV at code 9 (one at fast_hot), from the same yield bench with the code changed in a local copy.
The front-end offset rose with the load from 9.2 to 10.6 mV sigma (feoffset, 40 samples at slow_cold), because the quad offset scales with I RL as the signal does.

A trip point that follows the squarer over temperature was not reached.
The trip point moves only as about the 0.3 to 0.5 power of the preamp reference current (the decision bench with its 25 uA reference scaled by 0.8 and 1.25 gave 35.9 to 41.3 mV at slow_cold, 37.7 to 46.8 mV at tt and 40.9 to 49.6 mV at fast_hot).
Holding it flat would need a reference about 30% lower at fast_hot than at typical, and the mirrors of the constant ibias cannot give that.
A reference that falls with temperature is a new bias block and is not part of this design.

Follower VCE with the larger load
---------------------------------
With the 1.03 kohm loads the level-shift follower reached 1.449 V of VCE at slow_cold during the overdriven burst (stress, schematic), above the 1.4 V limit.
The squarer output falls by half of I RL below its bias when the cell limits, and the follower emitter follows it.
The collector resistors went from 2.3 to 3.3 kohm, a 0.5 V drop.
The input common mode was lowered at the same time to keep the quad out of saturation at hot, but at 0.3 V below vcc the input follower reached 1.366 V at slow_cold, so it sits at 0.25 V below vcc.
The stress bench now gives 1.331 V at slow_cold (level-shift follower), 1.239 V at tt (input follower) and 1.158 V at fast_hot (bottom pair).
During the 400 mV burst the quad VCE still falls to -0.08 V at fast_hot and -0.04 V at tt (0.04 V at fast_hot in the first release), so the quad saturates briefly at full overdrive.
No bench checks the decision that follows such a burst.

Buried-layer notch at a well tie
--------------------------------
The first ties of the preamp pair's n-well failed NBL.a (1 um least width of nBuLay) in the PDK's DRC deck.
The deck adds a buried layer inside every n-well wider than 3 um, 1 um in from its edge, and the ntap1 PCell draws its own.
A tie placed in a corner of the well left the two overlapping in an L with a notch narrower than 1 um.
Each tie of a wide well now sits at the middle of the well's height, so its buried layer overlaps the added one over its whole height.

Trip point of the extracted core
--------------------------------
With the merged comparator netlists, the extracted core tripped at 46.7 mV at tt and 52.7 mV at fast_hot, against 42.4 and 44.8 mV for the schematic without wire loads (decision bench, `signoff run signoff/comparator.toml --only spec` and `signoff sim signoff/comparator.toml decision --schematic`).
Removing the extracted capacitors of single nets from that netlist located the cause in the StrongARM outputs: the 4.2 fF from latchp to ground alone moved the trip point by 20 mV, so a tenth of a femtofarad of imbalance there is worth about half a millivolt at the preamp input.
The two outputs had equal wiring in total, but not equal surroundings, because the interdigitated pairs need each output on its own track at its own height in three places.
Of the orders of those tracks, the one now drawn (the outn gate track and the outn track above the NMOS pair each farther from their row) puts the trip point at 41.9, 39.8 and 45.1 mV at tt, slow_cold and fast_hot, within 0.5 mV of the schematic's 42.4, 40.0 and 44.8 mV (same commands, extracted and schematic).
The other orders left it 4 to 8 mV high.

Memory in the yield bench's level source
----------------------------------------
With the larger one level, 2 of 40 samples failed the 16-bit pattern at slow_cold on the extracted core, both with 5 errors and a positive static margin of 18.8 and 21.4 mV (`signoff sim signoff/romslicer.toml yield --corner slow_cold --samples 40`).
The 5 errors were the 5 zeros that follow a one. The comparator deck fed its levels through a bare 5 kohm, which with the preamp input capacitance left a 0.9 ns time constant, so about 11% of a 160 mV step was still there at the next edge.
The same sample decoded without error with a 60 mV one level or with a 2.5 kohm source.
The level shift has no such memory, because its shift resistors are bypassed and driven from a follower. An AC run of the front end at slow_cold, with the comparator as its load, gives a differential output impedance of 7.0 kohm at 1 MHz, 0.6 kohm at 35 MHz and 0.22 kohm at 200 MHz. The memory that the level shift does have is in the front-end run of the same sample, whose worst zero is a zero that follows a one.
The comparator deck now drives its levels through 150 ohm of follower resistance and 5 kohm bypassed by 15 pF on each side, about 300 ohm differential above 200 MHz, more than the level shift's own.
The failed sample then decoded, with its trip point moved from 38.5 to 38.0 mV.

Inverter input beside its output
--------------------------------
The first whole sign-off run on the drawn core gave 1.340 V of thin_oxide at tt and 1.407 V at fast_hot (`.ci/run` on a clean clone, extracted), against 1.245 and 1.352 V on the schematic.
The reset node of the SR latch dipped to -0.14 V and rose to 1.278 V at tt, because its track ran beside rb, the input of its own inverter, in both the gate and the strip tracks, with 4.26 fF between them against about 5 fF to the rails.
set and reset now run between q and qb on the gate side and below vdd on the strip side, and their third-metal risers are twice as far from those of sb and rb.
The wiring between rb and reset fell to 0.70 fF, the figure to 1.278 V at tt, 1.164 V at slow_cold and 1.387 V at fast_hot, and the decision time at slow_cold from 0.966 to 0.880 ns (stress and the comparator's decision bench, extracted).

Model without the preamp pole
-----------------------------
The first model sampled the level-shift output at the clock edge and gave a sensitivity of about 21.3 mV at typical, against 23.3 to 24.2 mV on the whole chain (sensitivity bench, front end schematic, comparator extracted).
The front end agreed within 1 mV up to the edge. The difference was in the comparator, whose preamp output lags its input by the 37 fF kickback capacitors on 0.7 ns, so a one that follows a zero has not settled when the latch fires.
The comparator block run now steps its input from 5 mV above the trip point to 5 mV and to 15 mV below it, and finds the step time that turns the decision (-500 and -212 ps from the edge at typical).
Those two times gave a pole of 224 MHz and a sampling instant 8 ps before the edge, and the model carries both. The sensitivity then read 23.3 mV against 24.2 mV, 3.5% apart.
A first reading of the two times with the wrong logarithm gave a 1 ns pole and a sampling instant 190 ps after the edge, which would have put the model 6% high.
The step times were then taken after a one, centred on the trip point after a one (see Trip point with a memory), which gives 183 MHz and 16 ps before the edge at typical, and model and transistors decode from the same amplitude of the bisection, 24.2 mV at typical and 29.2 mV at fast_hot.
What the model still leaves out is the wander of the zero level through the input high-pass, 0.6 mV over the pattern.

Trip point with a memory
------------------------
The first code sweep through the level shift's output network gave steps between codes from 3.6 to 6.2 mV at slow_cold, where the sweep on the decision bench's 5 kohm source had given 4.9 to 6.0 mV.
Each trip point was bisected with the same input at both decisions. A scan of code 2 at slow_cold showed why: with 9.5 mV the first decision was a zero and the second a one, and with 10.0 mV the first was a one and the second a zero.
A decided one raises the next trip point by about 1 mV, through the latch's kickback into the slow preamp outputs during the clock-high phase, so a constant input lands the bisection anywhere in that band.
The comparator run now bisects the trip point after a forced zero and after a forced one (0.72 mV apart at code 8 at typical), the code sweep gives the trip point after a zero, and the model raises its trip point by trip_memory after a decided one.
At typical a one after a one still has more margin than a one after a zero, because the preamp output has not fallen back, so trip_memory leaves the model's sensitivity at 23.52 mV there. At fast_hot it raises it from 29.12 to 29.17 mV.

Code path through the bias line
-------------------------------
The plan had a code step settle through the preamp pole alone, so that a trial that turns bit 3 off would still read about 0.6 mV high one period later.
The code-path block run of the sensitivity bench (extracted comparator, code pins driven through kit buffers) read it 0.75 mV low at tt instead.
A probe of the same run showed the cause. When the bit-3 switch opens, the source's drain rises from 0.44 V to vdd and the PMOS leaves saturation, and the charge couples into ipre, the gate line of every unit source. ipre rose by 8 mV and recovered over several periods through the reference diode, so the tail, the bits that stay on and the pedestal all lost a few percent of current.
A bit that turns on pulls ipre the other way. At slow_cold the sign of the whole effect reverses: one period after the fall the trip point reads 0.79 mV high, and after the rise 1.96 mV low, against 0.73 mV low and 1.70 mV high at tt.
A 2 pF capacitor from ipre to vdd cut the error by only 40%, because it slows the recovery as much as it cuts the step, so it was not taken.
The model now scales every unit source by one less a bias-line term, kicked by bias_kick per unit switched and decaying with bias_time, fitted by the sensitivity bench from steps read one and two periods later (0.0120 per unit and 2.45 ns at tt, -0.0076 and 1.61 ns at slow_cold).
A single kick fits neither corner to better than 0.22 mV at tt and 0.47 mV at slow_cold, the first period after the fall being the worst case, so the logic does not lean on it: every trial now settles for three periods before its first counted decision, where an 8-unit step is within about 0.1 mV of its final value at both corners (0.53 mV after two periods for a rise at tt).
With the earlier logic, which gave only falling trials the extra period, the search bench returned one code low just above codes 11, 13 and 14, by up to 0.084 mV.
The search now ends 24 edges after the reset release, the limit of the plan, where it ended after 20.

Pedestal at the top of the code scale
-------------------------------------
With the pedestal on, the preamp output common mode at code 15 is 0.40 V at slow_cold, which leaves the code switches about 0.68 V of gate drive less body effect.
They then drop 0.16 to 0.6 V and push the sources out of saturation, so bit 1 loses 23% of its current, bit 2 10% and the pedestal 9%, and code 15 trips at 38.5 mV where it trips at 76.3 mV without the pedestal (decision deck, extracted).
The steps from code 6 to 15 average 4.3 mV there against 5.1 mV.
Wider switches would mend it but change the pin mode, and a wider pedestal switch makes it worse, so the array was left as it is.
A part whose zero level lies above 38.5 mV at slow_cold (3.6 sigma of the front-end offset) keeps trim at 15 and decides ones on a quiet input, as it would at code 8 without the search.

Large bursts with the search
----------------------------
With the search the trip point sits a few millivolts above the zero level, where with code 8 it sits about 41 mV above it.
A zero that follows a large one still carries part of the one through the preamp pole at the next edge. In the model at tt (tests/cases/model_tt.params, noise off, 16-bit level pattern), margin 1 decodes up to 82 mV and fails from 85 mV, where every zero after a one decodes as a one. Margin 2 decodes up to 150 mV and fails at 200 mV, margin 3 decodes at 500 mV, and code 8 without the search decodes at 500 mV.
Nothing was changed. The margin trades sensitivity against this upper limit, and the datasheet gives both.

Start-up deck and the co-simulated logic
----------------------------------------
The first start-up runs moved trim 1.2 ns after the clock edge, because d_cosim's own delay defaults to 1 ns. It is now 1 ps, and the flip-flop's clock-to-output comes from d_buffer instances.
The logic then did nothing in the transient. Icarus runs once in a process, and XSPICE starts it again at every analysis, so the AC step that sets the pin amplitude had used it up. The deck now leaves the logic out of the AC step and puts it in with the reset before the transient.
Including the kit's standard-cell netlist gave a redefinition of sg13g2_buf_1, because signoff already brings a kit cell that a deck names.

Front-end noise deck driven in common mode
------------------------------------------
The first front-end noise estimate came out at 1.55 mV at tt, above the 0.54 mV of the unshaped spectrum, because both halves of the preamp copy that gives the shaping response were driven with the same AC sign.
With the halves driven differentially the estimate is 0.32 mV.

Yield pattern one bit short
---------------------------
The yield bench's front-end pattern was cut from 0110100 to 01100 to save run time, and the lowest one at slow_cold rose from 166.9 to 167.3 mV, because the worst one follows a 110 and that case was gone.
The pattern became 011010, which keeps every case of the old one that can be the worst, and the run stops just after its last clock edge.
Its lead-in zero was dropped later, because no figure reads its edge. The first burst now starts at the operating point, and over the 40 slow_cold samples and the three corners the worst levels moved by 0.016 mV at most.

Output timing of the search logic
---------------------------------
With the port delays counted from the clock pin, the stock flow missed setup on trim by 0.28 ns at the slow corner, because the 0.36 ns clock tree was counted as output delay. The delays now count from the tree's mean arrival at the registers, which the comparator's clock shares.
A hold bound of 0.2 ns on the code outputs failed by 0.05 ns at the fast corner, because padding the fast corner pushes the slow one past 0.5 ns. The early bound is 0.1 ns, which the sampling instant of the comparator (within 50 ps of the edge) still leaves clear.

Zero level after strong traffic
-------------------------------
With the search and margin 1, 64 bits of 160 or 400 mV bursts followed by 20 mV bursts lost the first one to three weak ones at every corner, and the zeros after the stretch sat 34 to 37 mV below the quiet level, recovering over about 60 bits.
The cause was the level shift. Each series resistor was bypassed by 7 pF and loaded by its sink's output resistance (about 50 kohm), so the shift passed 0.94 of the envelope above a few megahertz and 0.88 below, a doublet of about 50 ns.
The squarer output limits near 1 V, so a dense stretch moves its mean by about half a volt, and the 7% step returned it late with the opposite sign. A probe of that chain at tt read the preamp input 52 mV below its level 30 bits later at the first edge after the stretch.
The sink's output resistance cannot be raised far in the 0.3 V that it has (cascodes gave 70 to 330 kohm, falling by half from cold to hot), and a capacitive compensation would have had to follow it over the corners.
The level shift now carries the envelope on one path from dc up. The drop resistors are unbypassed and end at a middle node near 1 V, where a thick-oxide sink has headroom, and a second follower brings that node down to the preamp. The replica ends in an NMOS diode, so the outputs sit at its VGS whatever the emitter voltage.
In the flatness bench the gain is 0.979, 0.977 and 0.933 at slow_cold, tt and fast_hot, and its 100 MHz value lies 0.43, 0.28 and 0.26% below its 1 MHz value. In the stretch bench the zero level one bit after the stretch is 0.25, 0.05 and -0.03 mV from quiet.
The unbypassed resistors and the second followers raise the front-end noise estimate from 0.31 to between 0.39 and 0.44 mV, and the higher dc gain raises the front-end offset at slow_cold from 10.6 to 12.1 mV sigma (fenoise and feoffset, 40 samples).

Bias pin diverged in the operating point
----------------------------------------
With the new level shift the operating point at typical converged without a warning to ibias near -290 V and nbh near -8e17 V in some runs (one of the 40 feoffset samples, and AC decks whenever the output sinks were widened).
The ideal 100 uA source into the reference diode lets the first Newton steps drive the pin far negative, where the models return a false solution.
Every bench now gives the source an output resistance of 100 Mohm, which takes 9 nA, and no run since has shown the false solution.

Drop-sink headroom at fast_hot
------------------------------
Halving the drop resistors to speed up the middle node doubled the drop current, because the replica sets the current from the drop that it needs. At fast_hot the thick-oxide sink then left saturation, with its gate near 1.5 V, and the shift gain fell to between 0.35 and 0.58.
The resistors were kept at 2.9 kohm, and the sink has four 5 um fingers over 0.04 to 0.14 V of degeneration.

One margin with the drawn front end
-----------------------------------
With the front end drawn and extracted, code 8 left a one margin of 31.8 mV at fast_hot against the 30 mV of the row.
The drawn blocks pass 15 to 18% less envelope than their schematics without wire loads (one level at the preamp input 152.9, 114.5 and 76.9 mV against 178.9, 136.8 and 94.3 mV at slow_cold, tt and fast_hot, nominal yield runs at code 7), mostly lost to the quad emitter nodes (37 fF each, of which 28 fF is the kit cells' own emitter metal). The one margin is least at fast_hot, where the envelope is smallest.
The product's code is now 7, whose least margin over the corners is 34.8 mV (zero at slow_cold) against 31.8 mV at code 8 and 29.9 mV at code 6, from nominal yield runs with both blocks extracted.
At code 7 the planted fault that draws the squarer load capacitors at three times their area takes the one margin at fast_hot from 37.4 to 33.0 mV, which no longer fails the row, so that fault is listed as a miss.

Trip point against the zero level over drift
--------------------------------------------
A part keeps the code that it found at start-up, and with margin 1 the drift bench found 2.6 mV left between the trip point and the zero level at ff for the part at the bottom of the scale (code 1), searched at -20 C with vdd 1.08 V and judged at 85 C with vdd 1.32 V.
The code step follows the unit current, which changes with temperature, and the parts at the ends of the scale lie furthest from the pedestal's centre, so the steps between them and the pedestal move the most.
Larger drop and degeneration resistors in the level shift brought the quiet-level drift down to 1.27, 1.16 and 1.01 mV sigma at slow_cold, tt and fast_hot, but did not close the distance at margin 1.
Margin 2 is the operating margin. Over 40 samples at each process (make drift) it leaves at least 7.47, 7.89 and 8.32 mV at ss, tt and ff, at the cost of about 3 mV of least burst.

Drop sink beyond the latch-up distance
--------------------------------------
The drawn front end had one substrate tie for each thick-oxide drop sink, beyond its degeneration resistor, which left the sink's inner lower corner 21.1 um from the nearest tie against the 20 um of the PDK's rule LU.b.
The PDK's KLayout deck did not flag it, because it passes an N+ Activ shape that has any part within the distance.
A second tie now sits under each degeneration resistor's ground end, 14 um from that corner, and ``make latchup`` reads the distance of every part of N+ Activ in both blocks.
