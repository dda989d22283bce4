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
After the supplies reach their range, decisions can be wrong until the input coupling has charged, for up to 106 ns at slow_cold, 82 ns at tt and 58 ns at fast_hot (record Decisions after power-up in doc/sweeps.rst).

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
The trip point is the differential level at the preamp input above which a one is decided after a zero. After a one it lies about 0.6 to 1.2 mV higher, because the latch kicks back into the slow preamp outputs while the clock is high.
With search low the code is static. Code 7 is the product's code and is held at every corner.

The trip point rises by 5.02, 5.38 and 5.91 mV per code on average at slow_cold, tt and fast_hot.
The step grows slightly with the code (at tt from 5.13 mV between codes 0 and 1 to 5.88 mV between codes 14 and 15).

The comparator must decide between these levels at the preamp input at the clock edge, with nominal devices (nominal yield runs of run sheet).

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest zero, mV
     - Trip point at code 7, mV
     - Least one, mV
   * - slow_cold
     - -0.3
     - 34.5
     - 152.9
   * - tt
     - -0.3
     - 35.9
     - 114.5
   * - fast_hot
     - -0.2
     - 39.5
     - 76.9

A code is safe when its trip point lies at least 30 mV above the highest zero and 30 mV below the least one at every corner, which are the bounds of the one_margin and zero_margin rows.
Codes 7 and 8 are safe, and code 7 leaves the larger least margin of the two.
The front end adds 12.0 mV sigma of offset at the preamp input and the comparator 1.95 mV sigma, 12.2 mV sigma together as independent draws (rows frontend_offset and offset_sigma at slow_cold, run ci).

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
     - -0.2
     - zero, slow_cold
     - unsafe, the offset alone decides
   * - 1
     - 4.3
     - 4.8
     - 5.4
     - 4.6
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 2
     - 9.1
     - 10.0
     - 11.0
     - 9.4
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 3
     - 13.9
     - 15.2
     - 16.6
     - 14.2
     - zero, slow_cold
     - unsafe, within the offset spread
   * - 4
     - 18.7
     - 20.3
     - 22.2
     - 19.0
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 5
     - 23.6
     - 25.5
     - 27.9
     - 23.9
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 6
     - 28.4
     - 30.8
     - 33.6
     - 28.7
     - zero, slow_cold
     - unsafe, too close to the zero level
   * - 7
     - 33.4
     - 36.0
     - 39.4
     - 33.7
     - zero, slow_cold
     - safe, the product's code
   * - 8
     - 38.3
     - 41.4
     - 45.2
     - 31.7
     - one, fast_hot
     - safe
   * - 9
     - 43.3
     - 46.7
     - 51.1
     - 25.8
     - one, fast_hot
     - unsafe, too close to the one level
   * - 10
     - 48.4
     - 52.1
     - 57.1
     - 19.8
     - one, fast_hot
     - unsafe, too close to the one level
   * - 11
     - 53.5
     - 57.6
     - 63.1
     - 13.8
     - one, fast_hot
     - unsafe, too close to the one level
   * - 12
     - 58.6
     - 63.2
     - 69.3
     - 7.6
     - one, fast_hot
     - unsafe, too close to the one level
   * - 13
     - 63.9
     - 68.9
     - 75.5
     - 1.4
     - one, fast_hot
     - unsafe, too close to the one level
   * - 14
     - 69.4
     - 74.6
     - 81.9
     - -5.0
     - one, fast_hot
     - unsafe, too close to the one level
   * - 15
     - 74.8
     - 80.4
     - 88.4
     - -11.5
     - one, fast_hot
     - unsafe, too close to the one level

At codes 1 to 3 the trip point lies less than 1.5 sigma of the combined offset above the highest zero, so a part can decide ones with no input, and at code 0 the trip point is the offset itself.
Codes 4 to 6 lie 1.6 to 2.4 sigma above the zero level but leave less than 30 mV at slow_cold.
Codes 9 to 15 leave less than 30 mV below the least one at fast_hot, where the envelope is smallest, and from code 14 the trip point lies above it.

The trip points are from the codes bench on the extracted blocks, with the input driven through 150 ohm (the output followers' emitter resistance) at the common mode of the front end, and the levels are from nominal runs of the yield bench (run sheet).
The yield bench bisects the trip point with the same drive after the decisions of its own pattern and reads 34.5, 35.9 and 39.5 mV at code 7, within 1.2 mV of the codes bench, and the one_margin and zero_margin rows use that value.
The margins above are for nominal devices. With mismatch, every one of 40 samples decodes its worst levels at code 7 at slow_cold (row yield, run ci) and at fast_hot (doc/sweeps.rst, make sweeps), where the least margin of a sample is 12.8 mV.

Start-up threshold search
-------------------------

With search high the threshold is found at start-up rather than set by the pins.
The search logic measures the part's own zero level with the input quiet and sets the trip point a pin-set number of codes, the margin, above it.
Because the zero level of each part is measured, the trip point no longer has to clear the spread of the zero level over mismatch and corners, which is what sets code 7 about 36 mV above a nominal zero.

While search is high a pedestal current of six units flows into the other preamp load and lowers the whole code scale by six codes, so that the search can also place the trip point just above the zero level of a part with a negative offset.
The pedestal and its switch have matching dummies on the other load, as the code array has.
With search low the pedestal is off, and its switch and dummy moved the trip point of the pin mode by 0.03 mV or less when they were added (decision bench, extracted core).

.. list-table:: Trip point with the pedestal on, mV (decision deck on the extracted core, driven through the former level shift's 5 kohm network)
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

Code 6 with the pedestal lands on the code-0 trip point within 0.1 mV, so the pedestal is six codes deep at every corner. Driven through 150 ohm as in the chain now, the pedestal moves the trip point of code 7 by -29.2, -31.2 and -33.7 mV, 6.03, 6.00 and 5.97 codes (sensitivity bench, run ber).
At slow_cold the top of the scale is compressed with the pedestal on (38.5 mV at code 15), because the code switches lose gate drive at the higher preamp output common mode (see Pedestal at the top of the code scale in the design failures).

.. list-table:: Modes
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Mode
     - Trip point
     - Least burst at tt, mV
     - Temperature and supply after start-up
     - A burst while the search runs
   * - search low, code 7
     - fixed, 36 mV at tt
     - 24.2
     - any in range
     - no search runs
   * - search high, margin 2
     - 2 codes above the part's zero level
     - 16
     - any in range
     - raises the code until the next reset
   * - search high, margin 1
     - 1 code above the part's zero level
     - 13
     - those of the search
     - raises the code until the next reset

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
   The run is ``signoff sim signoff/romslicer.toml startup --corner tt`` on both blocks extracted, with the search logic co-simulated, drawn by ``make search-plot``.

Margin
~~~~~~

The margin is the number of codes between c0 and the applied code.
The trip point then lies between about margin codes less 1 mV and margin + 1 codes above the part's zero level, with a code step of about 5 mV.
A part keeps its code while temperature and supplies move, so the margin must also cover the drift of its zero level and of its code scale between the search and any later moment.

.. list-table::
   :header-rows: 1

   * - Margin
     - Trip point above the zero level at tt
     - Use
   * - 0
     - 0 to 5 mV
     - not for operation: a quiet input can decide ones where the zero level lies just below trip(c0)
   * - 1
     - 4 to 10 mV
     - at a fixed temperature and supply, where it gives the least burst of all
   * - 2
     - 9 to 15 mV
     - the operating margin, which holds over the whole temperature and supply range
   * - 3 and more
     - another 5 mV a code
     - at the cost of sensitivity

Search held over drift
~~~~~~~~~~~~~~~~~~~~~~

The drift bench takes a part at one end of the temperature and supply ranges (-20 C with vdd 1.08 V and vcc 2.6 V, or 85 C with vdd 1.32 V and vcc 2.8 V), finds the code that the search applies there from the decisions of its four steps at the part's quiet level, and bisects the trip point of that code with the pedestal on at the other end, against the same part's quiet level there.
The process stays with the part, and both directions are run.
The distance that remains must be 3 mV or more, 5 to 7 sigma of the comparator and front-end noise estimate (0.44, 0.50 and 0.58 mV rms together at slow_cold, tt and fast_hot).

.. list-table:: Least trip-to-zero distance after drift, mV, 40 mismatch samples at each process (make drift)
   :header-rows: 1

   * - Process (corner of the part)
     - Parts with a figure
     - Drift of the quiet level, cold to hot, mV
     - Margin 1
     - Margin 2
   * - ss (slow_cold)
     - 39 of 40
     - -2.37 to 3.61
     - 3.52
     - 7.47
   * - tt
     - 40 of 40
     - -2.29 to 3.36
     - 3.38
     - 7.89
   * - ff (fast_hot)
     - 39 of 40
     - -2.11 to 2.89
     - 2.61
     - 8.32

With margin 1 one part of the 120 falls under 3 mV: sample 40 at ff, whose quiet level of -28 mV puts it at code 1, near the bottom of the scale, leaves 2.61 mV when searched at -20 C and judged at 85 C. Margin 2 is therefore the operating margin, and its least distance is 7.47 mV.
With margin 2 the least distance at every process is that of a part searched at 85 C and judged at -20 C.
Sample 23 at ss and at ff gave no figure in the record, because the trip point of the code found at one end lay above the bisection's bracket at the other. Bisected by hand over 0 to 80 mV, it lies 17.1 mV (ss, margin 2) and 15.0 mV (ff, margin 1) above the part's quiet level, far from the least distance.
The row drift holds the least distance with margin 2 at 3 mV or more in CI, on four parts at each process: the highest and the lowest quiet level and the largest drift each way among the fedrift samples.

The whole chain confirms the three parts of least distance with margin 2, one at each process (``make drift``, record in doc/sweeps.rst).
Each part is searched by the co-simulated logic at 85 C and applies the same code as the drift bench found (12, 9 and 8 at ss, tt and ff). At -20 C, with that code and the pedestal held at the buffers ahead of the preamp, it then reads 16 quiet zeros and 16 bits at 16 mV, the least burst of slow_cold with margin 2 plus 2 mV, all without error.
ngspice runs a deck at one temperature, so the logic cannot carry its state from one end to the other, and the held code stands in for it.
The same 16 mV bursts lose their ones at 85 C, where the least burst is larger: the sensitivity of a part follows the temperature and supplies at which it runs, not those of its search. A tt part searched at -20 C (sample 13, code 12) lost its 8 ones at 18 mV at 85 C (``signoff sim sweeps/romslicer.toml driftchain --corner tt --at part=13 --at searched=cold --at amplitude_mv=18``), and its deck at 85 C, rerun with the amplitude alone changed, lost 2 at 19.8 mV and none at 21.8 mV.

Input range
~~~~~~~~~~~

The level shift has one gain from dc to beyond 100 MHz, so a dense stretch of strong bursts does not move the zero level that follows it.
Its gain at 100 MHz lies 0.61, 0.41 and 0.37% below its gain at 1 MHz at slow_cold, tt and fast_hot, and 4 ns after a 256 ns step of the squarer outputs its own tail at the preamp input is 0.025, 0.080 and 0.041 mV (row shift_tail, flatness bench, run ci).
Every figure in the table is from the whole chain on transistors with the search logic co-simulated (``make search-sweeps``), after the search with margin 1, where large bursts leave the least room.

.. list-table:: Input range after the search with margin 1, whole chain on transistors
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - least burst that decodes 16 bits, mV (searchsens)
     - 11
     - 13
     - 16.5
   * - bursts of 85, 160 and 400 mV, 16 bits each, errors (largebursts)
     - 0
     - 0
     - 0
   * - 64 ones at 400 mV, then 16 bits at the least burst plus 2 mV: errors of the strong and of the weak bits (stretch)
     - 0, 0
     - 0, 0
     - 0, 0
   * - weak burst at the pins, mV
     - 12.9
     - 14.9
     - 18.4
   * - zero level one bit after the stretch, against quiet, mV
     - 0.47
     - 0.21
     - 0.06
   * - code found by a search released 5 ns after 64 ones at 400 mV, and by a quiet search (traffic, startup)
     - 8, 8
     - 8, 8
     - 8, 8

The largest burst that was run, 400 mV at the pins (ten times the specified level), decodes at every corner with margin 1, and no larger burst was run. Margin 2 places the trip point a code further from the zero level, and large bursts were not run with it.
A stretch of strong bursts leaves the zero level within 0.5 mV of its quiet value at the next bit, so bursts at the least burst plus 2 mV decode right after it, with no recovery time.

The search needs no quiet time before the release of rstn: released 5 ns after the last of 64 ones at 400 mV, it applies the code of a quiet search at every corner (traffic bench).
The input must be quiet while the search runs, from the release of rstn until ready is high, at most 24 edges later.
A burst that falls on a counted decision of the search can only raise the code, never lower it, so the part loses sensitivity until the next reset, which repeats the search.
A part whose zero level lies below the bottom of the scale with the pedestal finds code 0 and keeps a larger distance to its zero level, and a part whose zero level lies above the top keeps trim at 15 and raises ready.
A new search is needed only after a reset, or when the part is to run with margin 1 at a temperature and supply other than those of its search.

Sensitivity with the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Least burst amplitude that decodes the 16-bit level pattern, mV peak differential at the pins
   :header-rows: 1

   * - Corner
     - Search, margin 2
     - Search, margin 1
     - Code 7, no search
   * - slow_cold
     - 14
     - 11
     - 20.0
   * - tt
     - 16
     - 13
     - 24.2
   * - fast_hot
     - 20.4
     - 16.5
     - 31.0

Every column is from the whole chain on transistors, both blocks extracted.
The search columns are from the searchsens2 and searchsens benches of ``make search-sweeps``, which run the start-up deck with the logic co-simulated and the 16 bits at the trial amplitude after the search, bisected to 1 mV in rounds of three runs, and at fast_hot more finely. The code-7 column is from the sensitivity bench of ``make ber``.
Each figure decodes, and the amplitude tried below it fails (at fast_hot 20 mV with margin 2 and 16 mV with margin 1).
At every corner the search applies code 8 over the pedestal to the nominal part with margin 1 and code 9 with margin 2, and its zero level lies within 0.31 mV of zero.

Results
-------

Each row of the specification and of the project is given at the three corners, from run ci with both blocks extracted.
An empty cell is a corner at which the row is not judged, and a row of the search logic or its flow has one figure, under tt.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 27

   * - Row
     - Limit
     - slow_cold
     - tt
     - fast_hot
     - Status
   * - prbs_tt, bit errors in 127 bits at 250 Mbit/s
     - 0
     -
     - 0
     -
     - met
   * - prbs, the same at every corner
     - 0
     - 0
     - 0
     - 0
     - met
   * - power, mW
     - 16 or less
     -
     - 6.27
     -
     - met
   * - preamp_cm, highest preamp input common mode, V
     - 1.2 or less
     - 0.329
     - 0.289
     - 0.253
     - met
   * - flatness, ripple of the squarer DC output from 6 to 8.5 GHz, dB
     - 3 or less
     - 1.12
     - 1.18
     - 1.29
     - met
   * - offset_sigma, comparator offset, mV sigma (1)
     - 8 or less
     - 1.95
     -
     -
     - met
   * - yield, share of 40 samples decoding 16 bits of their worst levels (1)
     - 0.95 or more
     - 1.000
     -
     -
     - met
   * - decision_time, ns at 1 mV overdrive (5)
     - 1.5 or less
     - 1.091
     -
     -
     - met
   * - model_agreement, sensitivity of the model against the transistors, % (3)
     - 15 or less
     -
     - 0.00
     -
     - met
   * - noise (stretch), comparator noise, mV rms, estimate from .noise
     - 1 or less
     - 0.223
     - 0.266
     - 0.386
     - met
   * - prbs400 (stretch), bit errors at 400 Mbit/s
     - 0
     -
     - 0
     -
     - met
   * - startup, errors after the search with margin 1: quiet reads and 16 bits at 40 mV
     - 0
     - 0
     - 0
     - 0
     - met
   * - startup_low, the same with 16 bits at 20 mV
     - 0
     - 0
     - 0
     - 0
     - met
   * - search_bench, failed checks of the logic around the model
     - 0
     -
     - 0
     -
     - met
   * - search_reset, unknown outputs after reset
     - 0
     -
     - 0
     -
     - met
   * - flow_violations, after the kit's OpenROAD flow
     - 0
     -
     - 0
     -
     - met
   * - flow_setup, setup slack, ns (6)
     - 0 or more
     -
     - 0.056
     -
     - met
   * - flow_hold, hold slack, ns (6)
     - 0 or more
     -
     - 0.058
     -
     - met
   * - preamp_cm_low, least preamp input common mode, V
     - 0.20 or more
     - 0.319
     - 0.276
     - 0.238
     - met
   * - npn_vce, highest npn13G2 VCE with an overdriven burst, V
     - 1.4 or less
     - 1.286
     - 1.216
     - 1.280
     - met
   * - thin_oxide, highest thin-oxide MOS voltage with an overdriven burst, V (2)
     - 1.32 or less
     - 1.164
     - 1.278
     - 1.387
     - open, missed at fast_hot
   * - frontend_offset, squarer and level-shift offset, mV sigma (1)
     - 13 or less
     - 12.00
     -
     -
     - met
   * - frontend_drift, quiet level from -20 to 85 C, mV sigma of 40 samples
     - 1.5 or less
     -
     - 1.16
     -
     - met
   * - frontend_noise, squarer and level-shift noise, mV rms, estimate
     - 1 or less
     - 0.380
     - 0.419
     - 0.426
     - met
   * - one_margin, least one level less the trip point, mV
     - 30 or more
     - 118.4
     - 78.6
     - 37.4
     - met
   * - zero_margin, trip point less the highest zero level, mV
     - 30 or more
     - 34.8
     - 36.2
     - 39.8
     - met
   * - shift_tail, level shift's tail 4 ns after a 256 ns step, mV
     - 1 or less
     - 0.025
     - 0.080
     - 0.041
     - met
   * - stretch, errors of 64 ones at 400 mV after the search
     - 0
     - 0
     -
     -
     - met
   * - stretch_low, errors of 16 weak bits right after them
     - 0
     - 0
     -
     -
     - met
   * - stretch_zero, zero level one bit after the stretch against quiet, mV
     - 2 or less
     - 0.466
     -
     -
     - met
   * - drift, least trip-to-zero distance after drift with margin 2, mV (4)
     - 3 or more
     - 7.47
     - 10.78
     - 8.53
     - met

(1) From 40 mismatch samples at slow_cold, each with its front end and comparator drawn from one sample.

(2) Open and listed in signoff/pending. At fast_hot vdd is itself 1.32 V, so every CMOS edge of useful speed passes a rail by a few tens of millivolts. The attempts to close it are recorded in doc/attempts and described in doc/failures.rst.

(3) Judged at tt. The whole chain decodes the 16-bit pattern at code 7 from 20.0, 24.2 and 31.0 mV at slow_cold, tt and fast_hot, and the model from 20.0, 24.2 and 30.0 mV (run ber).

(4) Four parts at each process, searched at one end of the temperature and supply ranges and judged at the other (section Search held over drift).

(5) The slower of two decisions, each 1 mV beyond the trip point of its own sense after two decisions 1 mV on the other side: q rising after zeros and q falling after ones. q falling sets the figure at every corner, 1.091, 0.637 and 0.462 ns at slow_cold, tt and fast_hot, where q rises in 0.965, 0.559 and 0.404 ns (run sheet).

(6) From ``make flow`` at e379598, with q arriving 0.25 to 1.10 ns after the clock edge.

The front end alone is held to its flatness, its level-shift tail and its path skew in signoff/frontend.toml, and the comparator core alone to its decision time in signoff/comparator.toml (run ci, section Layout).

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Run
     - Command
     - Source
   * - ci
     - ``signoff run`` on signoff/romslicer.toml, signoff/frontend.toml and signoff/comparator.toml
     - ``.ci/run`` on a clean clone of 7b30465 held to two cores, SIGNOFF OPEN for romslicer and SIGNOFF PASS for the two blocks
   * - sheet
     - ``make datasheet``
     - the nominal yield runs and the offset run at 2c5f161, the codes run at 1c8fae1, and the nominal decision runs at 953fd1a (the first command of the target with the decision bench alone)
   * - ber
     - ``make ber``
     - the sensitivity, noise and fenoise benches at every corner at 567fa28, then the model

Layout
------

Both analog blocks are drawn by short KLayout scripts from their netlists (``make layout``), with the PDK's PCells and the kit's fixed npn13G2 cell, and every figure of the extracted view simulates the wiring capacitance of their extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area, um2
     - Wiring capacitance, fF
     - Devices, ports
   * - front end (squarer, level shift, bias)
     - 187.0 by 202.6 um
     - 37902
     - 1212.8
     - 164, 9
   * - comparator core (preamp, StrongARM, SR latch)
     - 69.7 by 67.6 um
     - 4709
     - 292.1
     - 57, 13

Both pass the PDK's KLayout DRC deck with no violation and match their schematics in LVS (``signoff run signoff/frontend.toml`` and ``signoff run signoff/comparator.toml``, run ci).
In both, every part of N+ Activ in the substrate lies within 20 um of a substrate tie, the PDK's latch-up rule LU.b as the rule states it (``make latchup`` at 535ef74).
The PDK's deck flags an N+ Activ shape only when no part of it comes within that distance, so this is read apart from it.
The front end of run ci had one substrate tie beside each drop sink; at 535ef74 it has a second, and its figures in the table above are the same there (``signoff run signoff/frontend.toml``, the same run as in the README's Layout section).

.. figure:: frontend_layout.png

   The drawn front end, plotted from the layout by ``make layout-plot``.

In the front end the 64 quad cells form eight rows of eight, one transistor a row, in common centroid, and the bottom pair's two devices of four cells sit in a checkerboard in the two middle rows.
The array has no dummy cells at its edges, and both outer rows hold the same quad transistor, so an edge effect on the outer cells is not cancelled by the centroid.
The quad emitters meet the bottom pair on straps over the array, and each quad collector reaches its load over a spine of one length.
The two input paths are mirror images about the vertical axis, the inp path on the left, each with its matching-delay resistor, followers and coupling capacitor on its own side.
The level shift lies above the array, its p half on the left and its n half on the right, each with its followers on the array's columns, its drop resistor in two pieces outside the spines and its sinks beside them, the drop sink with a substrate tie under its degeneration resistor's ground end and another beyond it. The replica and the mirrors lie in two rows above it, and the squarer's sinks and the bias below the array.

.. list-table:: Front-end pins
   :header-rows: 1

   * - Pin
     - Layer
   * - inp, inn
     - TopMetal1
   * - outp, outn, vdd
     - Metal3
   * - vcc, gnd, ibias, ipre
     - Metal2

The quad's differential base signal lags the bottom pair's by the path skew, read from the extracted netlist at 6 and 8.5 GHz by benches/skew.sp, with the input driven through 50 ohm on each side.
Extraction holds no wire resistance, so the lag of the quad base wiring is estimated from its drawn first metal (3.7 ohm against the 40 ohm matching resistor) times the quad input capacitance, and added in the last column.

.. list-table:: Path skew, ps (run ci)
   :header-rows: 1

   * - Corner
     - 6 GHz
     - 8.5 GHz
     - Base wiring lag, estimate
     - 8.5 GHz with that lag
   * - slow_cold
     - 2.72
     - 2.64
     - 0.77
     - 3.40
   * - tt
     - 1.27
     - 1.36
     - 0.66
     - 2.02
   * - fast_hot
     - -0.24
     - 0.01
     - 0.55
     - 0.56

The limit of the path_skew row is 4.9 ps, 15 degrees at 8.5 GHz, which would cost 3.4% of the squarer output.

.. figure:: comparator_layout.png

   The drawn comparator core, 69.7 by 67.6 um, plotted from the layout by ``make layout-plot``.

The comparator's preamp, StrongARM latch and SR latch are stacked on one vertical axis, each drawn as two mirror images about it, with the inp side on the left.
The input pairs are split in the order A B B A with a dummy at each end, and every n-well carries its own ties.

Real-number model
-----------------

model/ holds a SystemVerilog model of the chain for Icarus Verilog, for receiver simulations that need many bits.
Its input is the peak differential burst amplitude at the pins as a real signal (envelope), with clk, code[3:0], q and qb as on the IP.
The squarer gives squarer_gain a^2 / (1 + (a / squarer_knee)^2) through one pole, the level shift a gain, an offset and a slow tail (tail_gain of the squarer's drive through a pole of tail_time), and the comparator limits the fast part of its input to preamp_limit, passes it through the preamp pole and decides on it sample_delay after the rising clock edge, against trip_offset + trip_step code (less pedestal_offset with the pedestal on), with a Gaussian noise sample. After a decided one the trip point is higher by trip_memory, because the latch kicks back into the slow preamp outputs while the clock is high.
q and qb change decision_time after the edge, and are unknown until the first decision.

The sensitivity bench takes every parameter from block runs at its own corner: the front end with the clock held low at no input, 20 mV and 40 mV (gain, knee, pole, shift gain and offset), the comparator driven through 150 ohm (trip points after a zero and after a one at code 0 and at the product's code, and two input steps across the trip point after a one that give the preamp pole and the sampling instant), the decision bench's deck (decision time), the code path through kit buffers (code_delay and the bias line), and a strong stretch on the whole chain (tail and limit). doc/model.md gives the equations and the fits.
The values of run ber are below, except decision_time, which is the decision time of run sheet at each corner, q falling after ones. The sensitivity bench reads it from the same deck, and with it the model's sensitivity at tt stays 24.2 mV (``signoff sim signoff/romslicer.toml sensitivity --corner tt`` at 953fd1a). A negative sample_delay is an effective sampling instant before the clock crosses mid-supply, because the latch starts to evaluate on the early part of the 50 ps clock edge and one pole describes the preamp only approximately. The noise entry is 0 in the sensitivity comparison, because transient runs in ngspice are noiseless, and the bit-error record replaces it with the comparator and front-end noise estimates added in quadrature.
At slow_cold the fit of the bias line returns a kick of -0.58 with a time constant of 0.10 ns, which has died out by the next edge, so the code path there settles within a period.

.. list-table::
   :header-rows: 1

   * - Parameter
     - slow_cold
     - tt
     - fast_hot
     - Unit
   * - squarer_gain
     - 122.1
     - 87.2
     - 58.3
     - V/V^2
   * - squarer_knee
     - 85.3
     - 97.3
     - 113.4
     - mV
   * - squarer_pole
     - 356
     - 414
     - 488
     - MHz
   * - shift_gain
     - 0.980
     - 0.978
     - 0.940
     - V/V
   * - tail_gain
     - 0.28
     - 0.18
     - 0.13
     - %
   * - tail_time
     - 7.9
     - 5.9
     - 3.2
     - ns
   * - trip_offset
     - -0.50
     - -0.30
     - -0.16
     - mV
   * - trip_step
     - 4.84
     - 5.19
     - 5.65
     - mV per code
   * - trip_memory
     - 1.20
     - 0.79
     - 0.62
     - mV
   * - pedestal_offset
     - -29.2
     - -31.2
     - -33.7
     - mV
   * - comparator_pole
     - 171
     - 181
     - 213
     - MHz
   * - preamp_limit
     - 91.7
     - 70.1
     - 74.8
     - mV
   * - code_delay
     - 0.435
     - 0.287
     - 0.202
     - ns
   * - sample_delay
     - 39
     - -24
     - -81
     - ps
   * - decision_time
     - 1.091
     - 0.637
     - 0.462
     - ns
   * - noise, for the bit-error record
     - 0.44
     - 0.50
     - 0.58
     - mV rms

With these the model and the transistors decode the 16-bit pattern at code 7 from the same amplitude of the bisection, 20.0 mV at slow_cold and 24.2 mV at tt, and at fast_hot the model decodes from 30.0 mV where the transistors need 31.0 mV (model_agreement 3.2%).
The model leaves out the slow wander of the zero level through the input high-pass.

At code 7 the bit-error ratio falls from about 1e-1 to below 1e-6 within 0.6, 0.8 and 1.0 mV of amplitude at slow_cold, tt and fast_hot, because the noise is small against the slope of the one level.
No error is seen in 1e7 bits from 20.08, 24.34 and 31.11 mV (doc/sweeps.rst).
At the 40 mV of the specification the margin is far beyond what any bit count can show, so the yield rows and not the noise set the design margin.

Plots
-----

.. figure:: flatness.png

   Squarer DC output against carrier frequency for 40 mV peak at the pins, at the three corners.
   The flatness bench of run ci simulates the whole chain with both blocks extracted and the clock held low, and ``python3 -m measure.plots build/signoff/romslicer/spec doc`` draws the plot.

.. figure:: decision.png

   Clock and q around the two timed decisions at 1 mV overdrive, at slow_cold, each with its decision time marked: q rising after zeros and q falling after ones, which sets the decision_time row.
   The decision bench of run sheet (``signoff sim signoff/romslicer.toml decision --corner slow_cold,tt,fast_hot --samples 0``) simulates the extracted core, and ``python3 -m measure.plots decision build/datasheet/nominal/spec doc/decision.png`` draws the plot.

.. figure:: offset.png

   Comparator offset at code 0 in 40 mismatch samples at slow_cold, with its sigma.
   The offset bench of run sheet (``signoff sim signoff/romslicer.toml offset --corner slow_cold --samples 40``) simulates the extracted core.

.. figure:: trip_codes.png

   Trip point against threshold code at the three corners, with the least one (dashed) and highest zero (dotted) of each corner and the safe codes shaded.
   The trip points are from the codes bench of run sheet (``signoff sim datasheet/romslicer.toml codes --corner slow_cold,tt,fast_hot``) on the extracted core, and the levels from its nominal yield runs with both blocks extracted.

.. figure:: comparator_layout.png

   The drawn comparator core with the pedestal, 69.7 by 67.6 um, plotted from the layout by ``make layout-plot``.

.. figure:: search_layout.png

   The search logic after the kit's stock OpenROAD flow, 179 cells in a die of 140 by 140 um, plotted from the flow's final GDS by ``make flow-plot`` (``make flow`` at 14bdf78).

.. figure:: ber.png

   Bit-error ratio against burst amplitude at the pins from the model, PRBS15 at 250 Mbit/s, at code 7 (solid) and with the start-up search at margin 2 (dashed), at every corner.
   The model takes its parameters from the block runs of run ber, and its noise is the comparator's and the front end's input-referred noise added in quadrature, both estimates from .noise.
   With the search the model sees no error in 1e7 bits from 13.6, 16.5 and 17.9 mV at slow_cold, tt and fast_hot, where the noiseless transistors need 14, 16 and 20.4 mV, so at fast_hot the model is about 2.5 mV optimistic in search mode.
   A point with no error is drawn as an upper bound at one over the number of bits. ``python3 -m measure.plots ber build/ber/ber.csv doc/ber.png build/ber/ber_search.csv`` draws it, and doc/sweeps.rst holds the records.

The plots of run sheet are drawn by ``python3 -m measure.plots datasheet build/datasheet doc`` in the same make target.
