romslicer datasheet
===================

romslicer is the energy-detection back end of an impulse-radio UWB receiver on IHP SG13G2.
It takes the differential 6 to 8.5 GHz pulse bursts from the LNA and decides on-off-keyed bits at 250 Mbit/s.
A Gilbert-cell squarer on npn13G2 forms the energy of each burst, and an RC pole in its loads keeps the envelope.
A level shift of two emitter followers with an unbypassed drop between them hands the envelope from the 2.7 V domain to a clocked comparator at 1.2 V, with one gain from dc up.
The comparator is a degenerated PMOS preamp with a 4-bit threshold current, a StrongARM latch and an SR latch, and it decides one bit at each rising clock edge.

The front end (squarer, level shift and bias) and the comparator core are drawn, and their extracted netlists are used in every figure that names the extracted view.
The comparator's noise estimate uses the preamp and latch schematics, because .noise needs them apart.
The sensitivity is found on both, the whole chain on transistors and the real-number model, and the bit-error ratio comes from the model alone. Each figure names its view.

Block diagram
-------------

::

                vcc 2.7 V                                                 |  vdd 1.2 V
  inp ──Cc──┬── Rd (matching delay) ──► quad ──┐                          |
  inn ──Cc──┤                                  ├─► RL‖CL ─► EF ─ R ─ EF ──┼─► preamp ─► StrongARM ─► SR latch ──┬─► q, qb
            └── EF ─ Rdrop ─────────► bottom pair   (460 MHz) level shift |    ▲ code[3:0], pedestal (kit buffers)│
                                       1 mA tail                          |    │                                │ q
  ibias ─► bias: nbh for every vcc sink, 25 uA to the preamp reference    |  threshold_search ◄─────────────────┘
                                                                          |    ▲ clk, rstn, search, code3 to code0
                                                                          |    └─► ready, trim3 to trim0

The two input paths of the Gilbert cell have matched delays, so the cell squares the burst rather than mixing it.
The load pole at 460 MHz removes the carrier and keeps the 2 ns envelope.
The search logic (rtl/threshold_search.sv, about 180 kit standard cells) sets the preamp's code and pedestal through kit buffers, and reads q back.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Pin
     - Direction
     - Domain
     - Description
   * - inp, inn
     - input
     - vcc
     - burst input, AC-coupled on chip
   * - clk
     - input
     - vdd
     - decision clock, 50% duty, rising at the end of each burst
   * - search
     - input
     - vdd
     - static mode: low, the code pins set the threshold; high, the start-up search
   * - rstn
     - input
     - vdd
     - active-low reset, asserted asynchronously; its release, synchronised to clk, starts the search
   * - code3 to code0
     - input
     - vdd
     - with search low the static threshold code, with search high the margin in codes; code3 is the MSB
   * - ibias
     - input
     -
     - bias current, sourced into the pin
   * - q, qb
     - output
     - vdd
     - decided bit and its complement, held until the next decision
   * - ready
     - output
     - vdd
     - high from the first rising edge at which q holds a decision made with the final code; q is valid at every rising edge at which ready is high
   * - trim3 to trim0
     - output
     - vdd
     - the code applied to the preamp
   * - vcc
     - supply
     -
     - squarer, level shift and bias
   * - vdd
     - supply
     -
     - comparator
   * - gnd
     - ground
     -
     - common to both domains

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 2.6
     - 2.7
     - 2.8
     - V
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Bit rate
     -
     - 250
     -
     - Mbit/s
   * - Burst length
     -
     - 2
     -
     - ns
   * - Carrier frequency
     - 6
     - 7.25
     - 8.5
     - GHz
   * - Burst amplitude at the pins, peak differential, 50 ohm source on each side
     -
     - 40
     -
     - mV
   * - Bias current into ibias
     -
     - 100
     -
     - uA

A one is a burst and a zero is no burst.
The clock rises at the end of each burst, and q goes high after that edge when a burst was received.
With vdd off and vcc on, about 0.1 mA flows into vdd through the base-collector junctions of the level shift's output followers, whose collectors sit on vdd; no node passes its limits.

The three corners below are used throughout.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd, V
     - vcc, V
     - Temperature, C
     - Resistors, capacitors and npn13G2
   * - slow_cold
     - ss
     - 1.08
     - 2.6
     - -20
     - worst case
   * - tt
     - tt
     - 1.2
     - 2.7
     - 27
     - typical
   * - fast_hot
     - ff
     - 1.32
     - 2.8
     - 85
     - best case

Threshold code
--------------

The code on code3 to code0 sets a binary current in the preamp, which moves the trip point of the comparator.
The trip point is the differential level at the preamp input above which a one is decided after a zero. After a one it lies 0.5 to 1.1 mV higher, because the latch kicks back into the slow preamp outputs while the clock is high (0.72 mV at code 8 at tt).
The code is static. Code 8 (code3 high) was chosen at typical and is held at every corner.

The trip point rises by 5.01, 5.38 and 5.87 mV per code on average at slow_cold, tt and fast_hot.
The step grows slightly with the code (at tt from 5.16 mV between codes 0 and 1 to 5.88 mV between codes 14 and 15).

The comparator must decide between these levels at the preamp input at the clock edge, with nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest zero, mV
     - Least one, mV
   * - slow_cold
     - -1.1
     - 166.9
   * - tt
     - -0.8
     - 126.8
   * - fast_hot
     - -0.8
     - 89.5

A code is safe when its trip point lies at least 30 mV above the highest zero and 30 mV below the least one at every corner, which are the bounds of the one_margin and zero_margin rows.
Codes 7 to 10 are safe.
Code 8 leaves the largest least margin of all codes, 39.3 mV to the zero level at slow_cold.
The front end adds 10.6 mV sigma of offset at the preamp input and the comparator 1.63 mV sigma, 10.7 mV sigma together as independent draws.

The table gives the trip point at each code and corner, and the least of its six margins.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 12 14 14 28

   * - Code
     - slow_cold, mV
     - tt, mV
     - fast_hot, mV
     - Least margin, mV
     - Where
     - Use
   * - 0
     - -0.5
     - -0.3
     - -0.2
     - 0.5
     - zero, tt
     - unsafe, the offset alone decides
   * - 1
     - 4.3
     - 4.9
     - 5.4
     - 5.4
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 2
     - 9.1
     - 10.0
     - 11.0
     - 10.1
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 3
     - 13.9
     - 15.2
     - 16.6
     - 15.0
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 4
     - 18.7
     - 20.3
     - 22.2
     - 19.8
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 5
     - 23.5
     - 25.5
     - 27.8
     - 24.6
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 6
     - 28.4
     - 30.8
     - 33.5
     - 29.5
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 7
     - 33.3
     - 36.1
     - 39.3
     - 34.4
     - zero, slow_cold
     - safe
   * - 8
     - 38.2
     - 41.4
     - 45.1
     - 39.3
     - zero, slow_cold
     - safe, the chosen code
   * - 9
     - 43.2
     - 46.8
     - 50.9
     - 38.6
     - one, fast_hot
     - safe
   * - 10
     - 48.3
     - 52.2
     - 56.8
     - 32.7
     - one, fast_hot
     - safe
   * - 11
     - 53.4
     - 57.7
     - 62.9
     - 26.6
     - one, fast_hot
     - unsafe, too close to the one level
   * - 12
     - 58.5
     - 63.2
     - 69.0
     - 20.5
     - one, fast_hot
     - unsafe, too close to the one level
   * - 13
     - 63.8
     - 68.9
     - 75.2
     - 14.3
     - one, fast_hot
     - unsafe, too close to the one level
   * - 14
     - 69.2
     - 74.6
     - 81.5
     - 8.0
     - one, fast_hot
     - unsafe, too close to the one level
   * - 15
     - 74.6
     - 80.5
     - 88.0
     - 1.5
     - one, fast_hot
     - unsafe, too close to the one level

At codes 1 to 3 the trip point lies less than 1.5 sigma of the combined offset above the highest zero, so a part can decide ones with no input.
At code 0 the trip point is the offset itself.
Codes 4 to 6 lie 1.8 to 2.8 sigma above the zero level but leave less than 30 mV at slow_cold (29.5 mV at code 6).
Codes 11 to 15 leave less than 30 mV below the least one at fast_hot, where the envelope is smallest, and at code 15 the trip point is within 1.5 mV of it.

The trip points are from the codes bench on the extracted core, with the input through the level shift's output network at the common mode of the front end, and the levels are from nominal runs of the yield bench (run sheet in the tables below).
The codes bench runs the comparator deck of the sensitivity bench, and at code 8 it gives the model's trip points.
The decision bench drives its input through 5 kohm at 0.25 V of common mode and reads 40.1, 41.7 and 45.0 mV at code 8. The yield bench bisects with the same input at both decisions and reads 39.7, 41.4 and 44.9 mV, and the one_margin and zero_margin rows use that value.
The margins above are for nominal devices. With mismatch, every one of 40 samples decodes at code 8 at each of the three corners (yield row and doc/sweeps.rst).

Start-up threshold search
-------------------------

With search high the threshold is found at start-up rather than set by the pins.
The search logic measures the part's own zero level with the input quiet and sets the trip point a pin-set number of codes, the margin, above it.
Because the zero level of each part is measured, the trip point no longer has to clear the spread of the zero level over mismatch and corners, which is what sets code 8 about 41 mV above a nominal zero.

While search is high a pedestal current of six units flows into the other preamp load and lowers the whole code scale by six codes, so that the search can also place the trip point just above the zero level of a part with a negative offset.
The pedestal and its switch have matching dummies on the other load, as the code array has.
With search low the pedestal is off and every figure of the pin mode is unchanged: the trip point at code 8 is 40.17, 41.71 and 44.96 mV at slow_cold, tt and fast_hot, against 40.14, 41.71 and 44.96 mV before the pedestal was added (decision bench, extracted core).

.. list-table:: Trip point with the pedestal on, mV (decision deck, extracted core)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 6
     - Code 15
     - Code 0, pedestal off
     - Code 15, pedestal off
   * - slow_cold
     - -30.07
     - -0.43
     - 38.53
     - -0.43
     - 76.27
   * - tt
     - -31.70
     - -0.40
     - 47.16
     - -0.31
     - 81.20
   * - fast_hot
     - -33.82
     - -0.18
     - 51.45
     - -0.27
     - 88.01

Code 6 with the pedestal lands on the code-0 trip point within 0.1 mV, so the pedestal is six codes deep at every corner.
At slow_cold the top of the scale is compressed with the pedestal on (38.5 mV at code 15), because the code switches lose gate drive at the higher preamp output common mode (see Pedestal at the top of the code scale in the design failures).

Sequence
~~~~~~~~

The search is a successive approximation of four steps, one bit a step from code3 down.
Each step applies a trial code with the bit under test clear and every lower bit set, and asks whether the quiet input decides zero there.
A step counts as zero only when both of its decisions are zero, because the comparator's memory after a one makes decisions alternate for a zero level just above a trip point.
The search finds c0, the lowest code at which both decisions are zero, and applies min(15, c0 + margin), with no wrap-around.

The code path is a pipeline: a code applied after one edge reaches the preamp 0.2 to 0.5 ns later, decides at the next edge, and is read from q at the edge after that.
Every trial settles for three periods before its first counted decision, because a code step leaves the bias line of the unit sources disturbed for several periods (see Code path through the bias line in the design failures).

.. list-table:: Search with the reset released between edges; E1 is the first rising edge after the release
   :header-rows: 1

   * - Edge
     - Action
   * - E1, E2
     - the release passes the two-stage synchroniser; every output holds its reset value (trim 0, pedestal off, ready low)
   * - E3
     - search is read, the pedestal turns on and the first trial (code 7) is applied
   * - E6, E7
     - the two decisions of the first trial, read from q at E7 and E8; a one in either sets code3 of the result
   * - E8, E13, E18
     - the trials for code2, code1 and code0 are applied, each decided at its own third and fourth edges
   * - E23
     - the final code is applied
   * - E24
     - ready rises; the decision at E24 is the first made with the final code
   * - E25
     - the first edge at which ready is high; q read there and at every later edge is valid

The search therefore ends 24 edges after the first edge that follows the release, 96 ns at 250 MHz. A release that lands in the setup window of the synchroniser's first stage can add one edge.
With search low, trim follows the code pins from E3, the pedestal stays off, ready rises at E4, and q is valid from E5.
rstn low clears trim, pedestal and ready at once, whatever q is, and its release repeats the search.
search is read once, at E3; a change while the search runs takes effect at the next reset.

.. figure:: search_timing.png

   Trim code, pedestal, ready and q during the start-up search with margin 1 at tt, against clock cycles after the release of rstn, with a tick on q at each edge read with ready high.
   The search applies code 8 over the pedestal, ready rises at the 24th edge, and the quiet reads, the 16 bits at 40 mV and the 16 bits at 20 mV are read without error.
   The run is ``signoff sim signoff/romslicer.toml startup --corner tt`` on the schematic front end and the extracted core with the search logic co-simulated, drawn by ``make search-plot``.

Margin and quiet input
~~~~~~~~~~~~~~~~~~~~~~

The margin is the number of codes between c0 and the applied code.
The trip point then lies between about margin codes less 1 mV and margin + 1 codes above the part's zero level.

.. list-table::
   :header-rows: 1

   * - Margin
     - Trip point above the zero level at tt
     - Use
   * - 0
     - 0 to 5.2 mV
     - not for operation: a quiet input can decode ones where the zero level lies just below trip(c0)
   * - 1
     - 4.2 to 10.4 mV
     - the operating margin, about ten times the noise estimate of 0.42 mV rms
   * - 2 and more
     - another 5.2 mV a code
     - larger bursts (see below), at the cost of sensitivity

The input must be quiet from the release of rstn until ready is high.
A burst during the search can only raise the code, never lower it, so sensitivity is lost until the next reset, and a reset repeats the search.
A part whose zero level lies below the bottom of the scale with the pedestal (more than 2.6 sigma low at slow_cold) finds code 0 and keeps a larger distance to its zero level.
A part whose zero level lies above the top of the scale keeps trim at 15 and raises ready, as at code 8 without the search.

With the search the trip point sits a few millivolts above the zero level, so a large one leaves enough at the next edge to be read as a one when a zero follows it.
In the model at tt (tests/cases/model_tt.params, noise off, the 16-bit level pattern) margin 1 decodes bursts up to 82 mV and fails from 85 mV, margin 2 decodes up to 150 mV, and margin 3 and code 8 without the search decode at 500 mV.
This limit has not been run on transistors.

Sensitivity with the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Least burst amplitude that decodes the 16-bit level pattern, mV peak differential at the pins, bisected to 1 mV
   :header-rows: 1

   * - Corner
     - With the search, margin 1
     - Code 8, no search
   * - slow_cold
     - 11
     - 20.0
   * - tt
     - 12
     - 24.2
   * - fast_hot
     - 15
     - 30.0

Both columns are from the whole chain on transistors (schematic front end, extracted core). The search column is from the searchsens bench of ``make search-sweeps``, which runs the start-up deck with the logic co-simulated and the 16 bits at the trial amplitude after the search. The code-8 column is from the sensitivity bench of ``make ber``.
Each figure decodes, and the amplitude 1 mV below it fails.
At every corner the search applies code 8 over the pedestal to the nominal part, whose zero level lies within 0.2 mV of zero.

With mismatch, 40 samples at slow_cold and 40 at fast_hot (``make search-sweeps``) each find their own code and then decode their 16 bits at 20 mV and at 40 mV without error.
Their zero levels at the preamp input spread from -23.0 to 20.6 mV at slow_cold and from -22.2 to 17.9 mV at fast_hot, and the applied codes from 3 to 12 and from 3 to 11.
The sample with the lowest zero level applies code 3 and decodes, and no sample reaches the bottom of the scale.

Results
-------

Each row of the specification and of the project is given at the three corners.
The Run column names the run from the table of runs below, and the View column says which netlists the figure comes from.
An empty cell is a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 23 10

   * - Row
     - Limit
     - slow_cold
     - tt
     - fast_hot
     - View
     - Run
   * - prbs_tt, bit errors in 127 bits at 250 Mbit/s
     - 0
     -
     - 0
     -
     - schematic front end, extracted core
     - ci
   * - prbs, the same at every corner
     - 0
     - 0
     - 0
     - 0
     - schematic front end, extracted core
     - ci
   * - power, mW
     - 16 or less
     -
     - 5.79
     -
     - schematic front end, extracted core
     - ci
   * - preamp_cm, highest preamp input common mode, V
     - 1.2 or less
     - 0.315
     - 0.316
     - 0.326
     - schematic front end, extracted core
     - ci
   * - flatness, ripple of the squarer DC output from 6 to 8.5 GHz, dB
     - 3 or less
     - 0.65
     - 0.61
     - 0.59
     - schematic front end, extracted core, clock low
     - ci
   * - offset_sigma, comparator offset at code 0, mV sigma of 40 samples
     - 8 or less
     - 1.63
     -
     -
     - extracted core
     - ci
   * - yield, share of 40 samples decoding 16 bits of their worst levels
     - 0.95 or more
     - 1.00
     -
     -
     - extracted core, front end of the same sample
     - ci
   * - decision_time, ns at 1 mV overdrive
     - 1.5 or less
     - 0.880
     -
     -
     - extracted core
     - ci
   * - sensitivity, least burst amplitude at the pins that decodes 16 bits without error, transistors, mV
     -
     -
     - 24.2
     - 29.2
     - schematic front end, extracted core
     - ber
   * - sensitivity of the model, mV
     -
     -
     - 24.2
     - 29.2
     - model
     - ber
   * - model_agreement, model against transistors, %
     - 15 or less
     -
     - 0
     - 0
     - model and schematic front end, extracted core
     - ber
   * - noise (stretch), input-referred comparator noise, mV rms, estimate from .noise
     - 1 or less
     - 0.23
     - 0.27
     - 0.39
     - preamp and latch schematics
     - ci
   * - prbs400 (stretch), bit errors at 400 Mbit/s with 1.25 ns bursts
     - 0
     -
     - 0
     -
     - schematic front end, extracted core
     - ci
   * - preamp_cm_low, least preamp input common mode, V
     - 0.20 or more
     - 0.309
     - 0.309
     - 0.316
     - schematic front end, extracted core
     - ci
   * - npn_vce, highest npn13G2 VCE with an overdriven burst, V
     - 1.4 or less
     - 1.331
     - 1.238
     - 1.158
     - schematic front end, extracted core
     - ci
   * - thin_oxide, highest thin-oxide MOS voltage with an overdriven burst, V
     - 1.32 or less
     - 1.164
     - 1.278
     - 1.387
     - schematic front end, extracted core
     - ci
   * - frontend_offset, squarer and level-shift offset, mV sigma of 40 samples
     - 13 or less
     - 10.6
     -
     -
     - schematic front end
     - ci
   * - one_margin, least one level less the trip point, mV
     - 30 or more
     - 127.2
     - 85.4
     - 44.6
     - schematic front end, extracted core
     - ci
   * - zero_margin, trip point less the highest zero level, mV
     - 30 or more
     - 40.8
     - 42.3
     - 45.7
     - schematic front end, extracted core
     - ci
   * - decision_time of the core alone, ns
     - 1.5 or less
     - 0.880
     - 0.566
     - 0.407
     - extracted core
     - ci-core

Every row that has a figure is met except thin_oxide at fast_hot, which is open and listed in signoff/pending.
At fast_hot vdd is itself 1.32 V, so every CMOS edge of useful speed passes a rail by a few tens of millivolts.
The attempts to close it are recorded in doc/attempts and described in doc/failures.rst.
The sensitivity is bisected to 1 mV in three rounds of three amplitudes, from 40 mV down, so a figure is the least amplitude tried that decodes and the next lower one tried fails (23.3 mV on both at tt, 28.3 mV on both at fast_hot). Bisected finely, the model decodes from 23.52 and 29.17 mV.
model_agreement is judged at tt only. The fast_hot figure is from the same bench, run for the bit-error record.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Run
     - Command
     - Source
   * - ci
     - ``signoff run signoff/romslicer.toml``
     - ``.ci/run`` on a clean clone of 2df3a7f, SIGNOFF OPEN, 8 cores, with the circuits of a15f3a3
   * - ci-core
     - ``signoff run signoff/comparator.toml``
     - the same ``.ci/run``, SIGNOFF PASS
   * - sheet
     - ``make datasheet``
     - the yield, decision and offset runs at 3c485ee and the codes run at 0788737, which takes about 65 CPU minutes of runs
   * - ber
     - ``make ber``
     - commit 0788737, the sensitivity and noise benches at tt and fast_hot, then the model

Real-number model
-----------------

model/ holds a SystemVerilog model of the chain for Icarus Verilog, for receiver simulations that need many bits.
Its input is the peak differential burst amplitude at the pins as a real signal (envelope), with clk, code[3:0], q and qb as on the IP.
The squarer gives squarer_gain a^2 / (1 + (a / squarer_knee)^2) through one pole, the level shift a gain and an offset, and the comparator passes its input through the preamp pole and decides on it sample_delay after the rising clock edge, against trip_offset + trip_step code, with a Gaussian noise sample. After a decided one the trip point is higher by trip_memory, because the latch kicks back into the slow preamp outputs while the clock is high.
q and qb change decision_time after the edge, and are unknown until the first decision.

The sensitivity bench takes every parameter from block runs at its own corner: the front end with the clock held low at no input, 20 mV and 40 mV (gain, knee, pole, shift gain and offset), the comparator through the level shift's output network (trip points after a zero and after a one at code 0 and code 8, and two input steps across the trip point after a one that give the preamp pole and the sampling instant), and the decision bench's deck (decision time).
The values of run ber are below. A negative sample_delay is an effective sampling instant before the clock crosses mid-supply, because the latch starts to evaluate on the early part of the 50 ps clock edge and one pole describes the preamp only approximately. The noise entry is 0 in the sensitivity comparison, because transient runs in ngspice are noiseless, and the bit-error record replaces it with the noise bench's estimate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - fast_hot
     - Unit
   * - squarer_gain
     - 102.9
     - 71.1
     - V/V^2
   * - squarer_knee
     - 94.8
     - 110.3
     - mV
   * - squarer_pole
     - 437
     - 519
     - MHz
   * - shift_gain
     - 0.938
     - 0.922
     - V/V
   * - trip_offset
     - -0.30
     - -0.16
     - mV
   * - trip_step
     - 5.21
     - 5.65
     - mV per code
   * - trip_memory
     - 0.72
     - 0.55
     - mV
   * - comparator_pole
     - 183
     - 212
     - MHz
   * - sample_delay
     - -16
     - -73
     - ps
   * - decision_time
     - 0.566
     - 0.407
     - ns
   * - noise, for the bit-error record
     - 0.27
     - 0.39
     - mV rms

With these the model and the transistors decode the 16-bit pattern from the same amplitude of the bisection, 24.2 mV at tt and 29.2 mV at fast_hot.
The model leaves out the slow wander of the zero level through the input high-pass, 0.6 mV over the pattern.

The bit-error ratio falls from 1e-1 to 1e-6 within 0.4 mV of amplitude at tt and 0.6 mV at fast_hot, because the comparator noise is small against the slope of the one level (3.3 mV per mV at tt).
It is 7e-7 at 23.89 mV at tt and 6e-7 at 29.78 mV at fast_hot, and no error is seen in 1e7 bits from 23.93 and 29.84 mV (doc/sweeps.rst).
At the 40 mV of the specification the margin is far beyond what any bit count can show, so the yield rows and not the noise set the design margin.

Plots
-----

.. figure:: flatness.png

   Squarer DC output against carrier frequency for 40 mV peak at the pins, at the three corners.
   The flatness bench of run ci simulates the whole chain with the clock held low, with the squarer as a schematic, and ``python3 -m measure.plots build/signoff/romslicer/spec doc`` draws the plot.

.. figure:: decision.png

   Clock and q around the timed decision at 1 mV overdrive, at slow_cold, with the decision time marked.
   The decision bench of run sheet (``signoff sim signoff/romslicer.toml yield decision --corner slow_cold,tt,fast_hot --samples 0``) simulates the extracted core.

.. figure:: offset.png

   Comparator offset at code 0 in 40 mismatch samples at slow_cold, with its sigma.
   The offset bench of run sheet (``signoff sim signoff/romslicer.toml offset --corner slow_cold --samples 40``) simulates the extracted core.

.. figure:: trip_codes.png

   Trip point against threshold code at the three corners, with the least one (dashed) and highest zero (dotted) of each corner and the safe codes shaded.
   The trip points are from the codes bench of run sheet (``signoff sim datasheet/romslicer.toml codes --corner slow_cold,tt,fast_hot``) on the extracted core, and the levels from its nominal yield runs (schematic front end, extracted core).

.. figure:: comparator_layout.png

   The drawn comparator core with the pedestal, 69.7 by 67.6 um, plotted from the layout by ``make layout-plot``.

.. figure:: search_layout.png

   The search logic after the kit's stock OpenROAD flow, 180 cells in a die of 140 by 140 um, plotted from the flow's final GDS by ``make flow-plot``.

.. figure:: ber.png

   Bit-error ratio against burst amplitude at the pins from the model, PRBS15 at 250 Mbit/s, at code 8 (solid) and with the start-up search at margin 1 (dashed), at every corner.
   The model takes its parameters from the block runs of run ber, and its noise is the comparator's and the front end's input-referred noise added in quadrature, both estimates from .noise.
   A point with no error is drawn as an upper bound at one over the number of bits. ``python3 -m measure.plots ber build/ber/ber.csv doc/ber.png build/ber/ber_search.csv`` draws it, and doc/sweeps.rst holds the records.

The plots of run sheet are drawn by ``python3 -m measure.plots datasheet build/datasheet doc`` in the same make target.
