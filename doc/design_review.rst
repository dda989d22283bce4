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
