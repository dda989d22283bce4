Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
Each finding below was shown with a failing case worked by hand from the kit's models.
The last column names the bench or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a fixed series drop in the level shift, slow_cold (vcc 2.6 V, 0.44 V load drop, 0.866 V VBE) leaves the preamp input near 0.05 V. The sink then leaves saturation, the shift passes a quarter of the envelope and every bit decides zero.
     - Blocks prbs and yield at slow_cold
     - The sink current is copied from a replica of the squarer load and follower that ends in a resistor divider, with no loop. The preamp input then sits at a fixed fraction of the follower emitter voltage, 0.20 to 0.35 V at every corner.
     - prbs at every corner; project row preamp_cm_low; shift_gain printed by flatness
   * - DR2
     - A clock edge 0.2 ns after the burst sees the envelope already falling (0.57 to 0.81 of its peak). At fast_hot the one level at the edge meets the upper half of the threshold window.
     - Blocks prbs at fast_hot
     - The clock rises at the end of the burst at every corner, and the threshold window is taken from the level at that edge.
     - prbs at fast_hot; prbs400
   * - DR3
     - The kit draws npn13G2 mismatch as a 10% emitter-area change per instance. A single-instance quad gives 40 mV sigma of squarer offset, and the worst of 40 samples exceeds the threshold.
     - Degrades sensitivity and yield
     - Each quad transistor is built from eight or more separate instances, for about 13 mV sigma at the preamp input.
     - project row frontend_offset; yield with the front end in the same sample
   * - DR4
     - A 10 um2 level-shift sink has 1.7% current mismatch. Across the 1.2 V series drop this is 21 mV of offset sigma.
     - Degrades sensitivity
     - Long sinks of about 400 um2.
     - project row frontend_offset
   * - DR5
     - The sinks at the bottom-pair base node sit at 1.5 to 1.7 V, above npn13G2 BVCEO and the thin-oxide limit. The level-shift followers reach 1.74 V of VCE with an overdriven input.
     - Reliability and bias drift at hot
     - hv NMOS sinks at the high nodes and a collector resistor on each level-shift follower.
     - project rows npn_vce and thin_oxide, at every corner with one overdriven burst
   * - DR6
     - A StrongARM with its input near 0.44 V and short-channel devices at slow_cold has about 40 mV of overdrive, so the latch regenerates slowly and decision time is at risk.
     - Threatens decision_time and prbs at slow_cold
     - Preamp output near 0.3 V, and L of 0.35 um or more in the latch pairs.
     - decision at slow_cold
   * - DR7
     - With a static input every edge decides the same way, and a NOR latch that starts near mid-rail gives a short or early transition that reads as a fast decision.
     - Can hide a missed decision_time
     - The timed decision follows an opposite one. The crossing must come after the edge, and no crossing fails the bench.
     - decision bench; measurement tests with a stuck q and a crossing before the clock
   * - DR8
     - When the preamp common mode follows vcc while its ceiling follows vdd, vcc 2.8 V with vdd 1.08 V puts the input at 0.46 V and the pair needs 1.07 V of the 1.08 V supply.
     - Untested margin
     - The common mode is referenced as in DR1. The crossing of vcc 2.8 V with vdd 1.08 V is run at slow_cold and fast_hot.
     - corner crossings run, recorded
   * - DR9
     - Code 1 lies inside the offset budget, so about a quarter of parts decide ones with no input. Code 0 is decided by offset, and a mismatch-free schematic sits balanced.
     - Datasheet
     - The modes table was corrected.
     - datasheet plot of threshold against code
   * - DR10
     - The CI budget left out the transistor side of the sensitivity bisection, prbs400, the yield front-end run and the build. A prbs run takes 2 to 5 minutes.
     - CI over its aim
     - Bisection in parallel rounds and offset by bisection, with a 27-minute budget that counts every item.
     - CI wall time recorded for each landing

Review of the first release
---------------------------

The whole chain on the schematic was reviewed from a clean clone, with a nominal PRBS7 run at each corner and a 40-sample yield run at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot a one reached 51.9 mV at the preamp input at the clock edge against a 44.9 mV trip point at code 8. A 40-sample yield run there decoded in 15 of 40, while every row passed. The ratio of squarer gain to trip point halves from cold to hot.
     - Most parts fail at 85 C
     - The squarer loads went to 1.03 kohm with 200 fF, the input coupling to 3 pF, the lower level-shift sink devices to 800 um2 and the shift bypass to 7 pF. The one level at the clock edge rose to 167, 127 and 89 mV at slow_cold, tt and fast_hot. Code 8 was kept, because it gives the largest least margin of codes 7 to 9 on the extracted core (35.6, 40.3 and 38.2 mV). A trip point that follows the squarer gain over temperature needs a reference that falls with temperature, a new bias block, so it was not built.
     - project rows one_margin and zero_margin (30 mV or more at every corner, nominal devices); yield sweep at fast_hot and typical in the sweeps record
   * - R2
     - The decision time was 1.278 ns at slow_cold on the schematic against 1.5 ns, and extraction adds wiring to a latch whose time is mostly regeneration.
     - Threatens decision_time on the extracted core
     - The NOR latch and its buffers took 0.44 ns and were replaced (R3). The StrongARM latch pairs went to 0.2 um and the input pair to 12 um, and the clock buffer was narrowed. The schematic gives 0.805 ns at slow_cold and the extracted core 0.880 ns. The plan's 0.35 um for the latch pairs (DR6) was given up for this, at 1.6 to 1.9 mV of offset sigma.
     - decision at slow_cold on the schematic and on the extracted core; the comparator configuration's own row at every corner
   * - R3
     - The node between the series PMOS of the NOR latch floated and was lifted 0.17 V above vdd when reset rose, 1.39 V at tt and 1.44 V at fast_hot across a thin-oxide device.
     - Reliability
     - The SR latch is a pair of cross-coupled keepers, set and reset through two inverter stages, with the source of every device on a rail. The floating node is gone. In the drawn core set and reset are kept away from the tracks of their own inverter inputs. The row is met at tt (1.278 V) and slow_cold (1.164 V), extracted. At fast_hot vdd is itself 1.32 V and every CMOS edge of useful speed passes a rail by a few tens of millivolts, so the row still misses there (1.387 V) after the attempts recorded in doc/attempts, and stays open with its figure.
     - project row thin_oxide
   * - R4
     - A clean-clone CI run took 1744 s against the 30-minute aim, before the drawn core, extraction and faults. The yield bench spent about 3.5 minutes a sample simulating an idle front end through its trip bisection.
     - CI over its aim
     - The yield bench runs the front end of a sample once, then hands its worst levels to a second deck that holds the comparator alone and shares the sample's mismatch draw. A run fell from 124 s to 42 s at typical. The offset bench bisects once, at code 0.
     - CI wall time in each landing note; bench CPU table in the README
   * - R5
     - The flatness bench loaded the level shift with an ideal 50 fF capacitor in place of the preamp.
     - Understated load
     - The flatness bench simulates the whole chain with the clock held low, so the level shift drives the preamp and the latch in reset. The shift gain at typical fell from 0.916 to 0.909.
     - flatness
   * - R6
     - The README gave code 8 as the middle of the plan's window, and the offset bench subtracted a typed-in trip point that a new code would silently invalidate.
     - Datasheet
     - The code is chosen from the measured levels at every corner, with the run named in the README. The offset is the trip point at code 0, found by bisection in the same run, so no constant is typed in.
     - offset; README

Review of the start-up search plan
----------------------------------

The plan for the start-up threshold search was reviewed before any of it was built, by reading and hand arithmetic from the measured figures of the chain. In the entries below trip(c) is the trip point at code c with the pedestal on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ready rising at the edge that writes the final code exposes the decision made at that edge, which still sees the last trial code, so a system reading q with ready high reads a one with no burst in about half of all parts. With search low, ready straight after reset exposes q from power-up.
     - Breaks the mode
     - ready rises at the edge after the final code is written, so the first q read with ready high was decided with the final code. In pin mode ready rises one edge after the first decision made with the code pins.
     - search bench, which checks every q read with ready high from the first on a quiet input and that it was decided with the final code; startup at every corner on transistors, which counts the quiet reads from the first edge with ready high
   * - S2
     - A model that applies the code at once lets a logic that reads, at edge k+1, the decision of edge k where it applied a trial pass everywhere, while on transistors every trial gets the answer of the trial before it.
     - Breaks the mode; the natural logic fault passes
     - The logic counts the decisions that a trial gets at the third and fourth edges after its write. The model's threshold term starts to move code_delay after the edge and settles through the preamp pole, and carries a bias-line term (see Code path through the bias line in the design failures). code_delay, the pedestal and the bias-line term come from a block run of the extracted comparator with its code pins driven through kit buffers. In the start-up bench the logic's outputs leave d_cosim through the flip-flop's clock-to-output and drive the preamp through kit buffers.
     - planted fault search_read_skew (the logic counts q one edge early), caught by the search bench; the sensitivity bench prints the transistor and model residuals of a code step read one and two periods later
   * - S3
     - With a majority vote the comparator's memory makes quiet decisions alternate for a zero level just above trip(c), and a trial that turns bit 3 off is still high at the next decision, so margin 1 can leave 3.9 mV instead of 5.4 mV and margin 0 can decode ones on a quiet input.
     - Costs margin; breaks margin 0
     - A step counts as zero only when both of its decisions are zero. Every trial settles for three periods before its first counted decision, because on transistors the bias line of the unit sources makes a rising trial read high at tt and a falling one read high at slow_cold, besides the preamp pole.
     - search bench across every code boundary in 0.1 mV steps at margins 0 and 1, with the typical and slow_cold parameter sets; startup at margin 0 at every corner (make startup-margin0, recorded in the sweeps record)
   * - S4
     - A 40-cycle search and two 16-bit patterns cost about 7 CPU minutes a corner, and CI with them overran its 30-minute aim.
     - Breaks the CI aim
     - The search ends within 24 edges of the reset release, and the start-up bench is 238 ns long. The costly benches were made cheaper (R7).
     - CPU minutes printed by .ci/run; bench table in the README
   * - S5
     - Five codes of pedestal are 2.2 sigma of the front-end offset at slow_cold, so about 1.5% of parts find code 0 and keep a larger distance to their zero level.
     - Costs margin for a few parts
     - Six codes. The block runs give 6.0 codes at tt and slow_cold, and the trip point at code 0 with the pedestal is -30.1, -31.7 and -33.8 mV at slow_cold, tt and fast_hot (decision deck, extracted).
     - search bench at zero levels of plus and minus 3 sigma and beyond the scale; 40 start-up samples at slow_cold and fast_hot in the sweeps record, the sample with the lowest zero level included

Review of the third release
---------------------------

The release with the model, the datasheet and the drawn comparator was reviewed from a clean clone, with the bench folders of its CI run and whole-chain runs of cases that the benches do not hold, every one of which decoded.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - make check took 2273 s and 248 CPU minutes on a clean clone of an 8-core machine. A 2-core machine would need about two hours, CI's limit, before the search benches were added.
     - CI at risk on a small machine
     - The yield bench bisects the trip point only in its nominal runs, which feed the margin rows, and its front-end pattern is one bit shorter and stops at the last edge. The offset bisection takes 8 steps over a 40 mV bracket, and fails rather than read an edge of it. The sensitivity bench bisects the model first and tries the whole chain a millivolt either side of the model's figure, which took it from 36 to 18.5 CPU minutes at tt. .ci/run prints its CPU minutes beside its wall time.
     - CPU minutes printed by .ci/run; bench table in the README
   * - R8
     - The bit-error record used the comparator's noise alone. With the search the trip point sits 4 to 11 mV above the zero level, so the front end's own noise sets the least safe margin.
     - Understated noise
     - The fenoise bench estimates the squarer and level-shift noise at the preamp input on a quiet input with .noise, shaped by the preamp's own response: 0.31, 0.32 and 0.32 mV rms at slow_cold, tt and fast_hot. A row of the project's own holds it to 1 mV, and the bit-error record adds it to the comparator's in quadrature.
     - project row frontend_noise; make ber; the search record of make search-sweeps
   * - R13
     - The trip point was read after a one and q timed rising after a zero, at 2.2 mV overdrive; q falling was never timed.
     - Understated figure
     - Each sense bisected and timed after the other; q falling sets 1.091 ns.
     - decision_time

Review of the search release
----------------------------

The release with the start-up search was reviewed from a clean clone, with its CI run and whole-chain runs in search mode of cases that the benches did not hold (smaller bursts, other corners and supplies, large bursts, strong stretches followed by weak bursts). The plan for holding the search over the input range and over drift was then reviewed by reading and hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The README and datasheet named search sweeps and a search-mode bit-error plot that were not in the repository, and the results table was from an older run.
     - Claims without a record
     - Every record that the documents name is written by a make target into doc/sweeps.rst from the runs of the design as it stands, and the results table is from the CI run of the landed commit.
     - doc/sweeps.rst; README
   * - R10, T1
     - After 64 bits at 160 or 400 mV in search mode the first weak ones were lost at every corner, and the zeros sat 34 to 37 mV below quiet for about 60 bits. The level shift passed 0.94 of the envelope above a few megahertz and 0.88 below (a bypassed series resistor against the sink's output resistance), so a dense stretch that moves the limited squarer output's mean by half a volt left a 50 ns tail of the opposite sign. The model instead predicted a failure of margin 1 from 85 mV through its linear preamp pole.
     - Breaks the mode on a strong-to-weak step; a datasheet limit from the wrong view
     - The level shift carries the envelope on one path from dc up: unbypassed drop resistors into a middle node near 1 V with thick-oxide sinks, and second followers down to the preamp, with a replica that ends in an NMOS diode (see Zero level after strong traffic in the design failures). The model carries a front-end tail and a preamp limit, each fitted by a block run of the sensitivity bench, and the datasheet's large-burst limits are from whole-chain runs.
     - project rows shift_tail (every corner) and stretch, stretch_low and stretch_zero (slow_cold); large-burst and stretch records of make search-sweeps
   * - T2
     - A search released right after strong traffic measured a zero level lowered by the tail and ended two codes low, and a strong burst during the search lowered the later steps.
     - Breaks the mode
     - With the tail gone the search after 64 ones at 400 mV, released 5 ns after the last one, applies the code of the quiet search at every corner, so no quiet time is needed. The search bench holds a 400 mV burst at every edge of the search with the model's own tail and with tails of plus and minus 7%, and checks that the code lies within the codes that the levels of the counted decisions allow.
     - traffic bench of make search-sweeps; search bench
   * - T3
     - A strong-to-weak row at 20 mV passed by construction, because 20 mV lies well above the least burst with the search.
     - Makes the proof false
     - The weak bursts are the corner's least burst with the search at margin 1 plus 2 mV (13, 15 and 18.5 mV on the drawn front end), the first one right after the last strong one, and the zero level one bit later must lie within 2 mV of quiet. The bypass capacitors that the plan's fault doubled no longer exist; the planted fault drop_bypass draws speed-up capacitors across the drop resistors instead.
     - project rows stretch, stretch_low and stretch_zero; planted fault drop_bypass, caught by shift_tail
   * - R11, T4
     - A drift row that only decodes cannot fail, and the least trip-to-zero distance with margin 1 was about 4 mV before any drift.
     - Makes the proof false; margin below the noise floor
     - The drift bench searches a part at one end of the temperature and supply ranges and bisects the trip point of the found code at the other, both ways, on the samples with the highest and lowest quiet level and the largest drift each way. With margin 1 the least distance falls to 2.61 mV for one part of 120 (ff, code 1 at the bottom of the scale, searched at -20 C and judged at 85 C), because the code step changes with temperature and the parts at the ends of the scale lie furthest from the pedestal's centre, so margin 2 is the margin that holds over drift, with at least 7.47 mV. Whole-chain runs of the three parts of least distance with margin 2, searched by the logic at one end and run at the other with the code held, decode their quiet zeros and 16 bits at 16 mV.
     - project rows drift (margin 2) and frontend_drift; make drift, with its whole-chain runs
   * - R12, T5
     - CI took 204.4 CPU minutes, above its budget of 200, before the new benches.
     - Budget
     - The offset, yield and sensitivity benches were made cheaper (from 57.3 to 45.0 CPU minutes on the same seeds and corners, every figure they feed unchanged or within one bisection step), and the CPU minutes of each bench are in the README's bench table. With the drawn front end and the new rows, .ci/run counted 182.2 CPU minutes at 7b30465 on two cores.
     - CPU minutes printed by .ci/run

Review of the level shift without bypass
----------------------------------------

The new level shift was reviewed before it landed, by a reviewer who saw only the requirements and the plan with the change, by hand arithmetic and small decks of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The quiet level drifted 2.7 times more than with the old shift between the ends of the temperature and supply ranges (2.66 mV sigma at tt over 40 parts, 6.0 mV at most), because the mismatch of the drop and degeneration resistors turns into an offset in proportion to a drop that grows from 0.27 to 0.66 V from cold to hot. About a fifth of the parts fell under the 3 mV rule with margin 1.
     - Margin 1 fails the drift rule for many parts
     - The drop resistors are four times the area (4 by 44.6 um) and the degeneration resistors 4.5 by 9 um, at the same values. The drift is 1.27, 1.16 and 1.01 mV sigma at slow_cold, tt and fast_hot, and margin 2 is named for operation over drift.
     - project row frontend_drift; drift
   * - L2
     - The planned row on the gain at 100 MHz against 1 MHz read the middle node's own pole near 1 GHz (0.38% at slow_cold, above 0.5% with wiring), while a doublet of the old sign of up to 0.9% could pass it.
     - A false failure on the drawn block, and a false pass
     - The row holds the level shift's own tail 4 ns after a 256 ns step of the squarer outputs, beyond the squarer's own memory passed at the shift's gain. The gains at 1 and 100 MHz are printed beside it.
     - project row shift_tail; planted fault drop_bypass
   * - L3
     - Some comparator decks still drove the comparator through the old shift's bypassed 5 kohm network.
     - The benches no longer match the chain
     - Every comparator deck drives its levels through 150 ohm, the output followers' emitter resistance (125 to 356 ohm over the corners).
     - yield, sensitivity, drift
