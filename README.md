# romslicer

romslicer is the energy-detection back end of an impulse-radio UWB receiver, designed on IHP SG13G2.
It takes differential 6 to 8.5 GHz pulse bursts from the LNA and delivers on-off-keyed bits at 250 Mbit/s from 40 mV peak bursts.
A Gilbert-cell squarer on npn13G2 forms the burst energy, with matched delays in its two input paths so that it squares rather than mixes.
An RC pole in its loads keeps the envelope, and a level shift of two emitter followers with an unbypassed drop between them hands it down to a 1.2 V clocked comparator: a degenerated PMOS preamp with a 4-bit threshold current, a StrongARM latch and an SR latch.
A bit is decided at each rising clock edge, which the system places at the end of each burst.
The threshold is set in one of two modes. With search low the code pins set it directly (code 7 is the product's code). With search high a start-up search measures the part's own zero level on a quiet input and sets the trip point a pin-set number of codes above it, which brings the least burst that decodes from 24 mV down to about half of that.
The datasheet is doc/datasheet.rst, and `make datasheet` (outside CI) makes the runs and plots behind it.

```
              vcc 2.7 V                                                 |  vdd 1.2 V
inp ──Cc──┬── Rd (matching delay) ──► quad ──┐                          |
inn ──Cc──┤                                  ├─► RL‖CL ─► EF ─ R ─ EF ──┼─► preamp ─► StrongARM ─► SR latch ──┬─► q, qb
          └── EF ─ Rdrop ─────────► bottom pair   (460 MHz) level shift |    ▲ code[3:0], pedestal (kit buffers)│
                                     1 mA tail                          |    │                                │ q
ibias ─► bias: nbh for every vcc sink, 25 uA to the preamp reference    |  threshold_search ◄─────────────────┘
                                                                        |    ▲ clk, rstn, search, code3 to code0
                                                                        |    └─► ready, trim3 to trim0
```

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | vcc | burst input, AC-coupled on chip |
| clk | input | vdd | decision clock, 50% duty, rising at the end of each burst |
| search | input | vdd | static mode: low, the code pins set the threshold; high, the start-up search (read at the first edge after the reset release) |
| rstn | input | vdd | active-low reset, asserted asynchronously; its release, synchronised to clk, starts the search |
| code3 to code0 | input | vdd | with search low the threshold code, with search high the margin in codes above the found code; code3 is the MSB |
| ibias | input | | 100 uA sourced into the pin |
| q, qb | output | vdd | decided bit and its complement, held until the next decision |
| ready | output | vdd | high from the first rising edge at which q holds a decision made with the final code; q is valid at every rising edge at which ready is high |
| trim3 to trim0 | output | vdd | the code applied to the preamp, for test and for the system |
| vcc | supply | | 2.7 V (2.6 to 2.8 V) |
| vdd | supply | | 1.2 V (1.08 to 1.32 V) |
| gnd | ground | | common to both domains |

A one is a 2 ns burst of a 7.25 GHz carrier at 40 mV peak differential at the pins, driven through 50 ohm on each side, and drives q high.
The analog chain (cells/romslicer.sp) takes the logic's trim and pedestal outputs on its code3 to code0 and pedestal pins, through kit buffers, and its q goes back to the logic.
With search high the input must be quiet from the reset release until ready rises, at most 24 clock edges later.

## Results

The squarer, level shift and bias are simulated as transistor schematics with junction areas and estimated wire loads.
The comparator core (preamp, StrongARM latch and SR latch) is drawn, and every bench that holds it simulates its extracted netlist, except the noise estimate, which needs the preamp and latch apart.
All figures are from ngspice 45 with the PDK's resistors and capacitors, except the model's sensitivity and the bit-error ratio, which come from the real-number model in model/.

The table gives each row of the specification and of the project at the three corners: slow_cold (ss, vdd 1.08 V, vcc 2.6 V, -20 C, worst-case passives and npn13G2), tt (1.2 V, 2.7 V, 27 C) and fast_hot (ff, 1.32 V, 2.8 V, 85 C, best-case passives and npn13G2).
The figures are from the run of `.ci/run` on a clean clone of 2df3a7f (`signoff run signoff/romslicer.toml`, SIGNOFF OPEN, and `signoff run signoff/comparator.toml`, SIGNOFF PASS), whose `make check` took 1582 s on 8 cores. The circuits are those of a15f3a3, and every circuit figure is the same as in that commit's run.

| Row | Limit | slow_cold | tt | fast_hot | View | Status |
|---|---|---|---|---|---|---|
| prbs_tt, bit errors in 127 bits at 250 Mbit/s | 0 |  | 0 |  | schematic front end, extracted core | met |
| prbs, the same at every corner | 0 | 0 | 0 | 0 | schematic front end, extracted core | met |
| power, mW | 16 or less |  | 5.79 |  | schematic front end, extracted core | met |
| preamp_cm, highest preamp input common mode, V | 1.2 or less | 0.315 | 0.316 | 0.326 | schematic front end, extracted core | met |
| flatness, ripple of the squarer DC output from 6 to 8.5 GHz, dB | 3 or less | 0.65 | 0.61 | 0.59 | schematic front end, extracted core, clock low | met |
| offset_sigma, comparator offset, mV sigma (1) | 8 or less | 1.63 |  |  | extracted core | met |
| yield, share of 40 samples decoding 16 bits of their worst levels (1) | 0.95 or more | 1.00 |  |  | extracted core, front end of the same sample | met |
| decision_time, ns at 1 mV overdrive | 1.5 or less | 0.880 |  |  | extracted core | met |
| sensitivity, least burst amplitude that decodes 16 bits, mV (3) | |  | 24.2 | 29.2 | schematic front end, extracted core | |
| sensitivity of the model, mV (3) | |  | 24.2 | 29.2 | model | |
| model_agreement, % (3) | 15 or less |  | 0 | 0 | model against the chain above | met |
| noise (stretch), mV rms, estimate from .noise | 1 or less | 0.23 | 0.27 | 0.39 | preamp and latch schematics | met (stretch) |
| prbs400 (stretch), bit errors at 400 Mbit/s | 0 |  | 0 |  | schematic front end, extracted core | met (stretch) |
| preamp_cm_low, least preamp input common mode, V | 0.20 or more | 0.309 | 0.309 | 0.316 | schematic front end, extracted core | met |
| npn_vce, highest npn13G2 VCE with an overdriven burst, V | 1.4 or less | 1.331 | 1.238 | 1.158 | schematic front end, extracted core | met |
| thin_oxide, highest thin-oxide MOS voltage in the IP with an overdriven burst, V (2) | 1.32 or less | 1.164 | 1.278 | 1.387 | schematic front end, extracted core | open, missed at fast_hot |
| frontend_offset, squarer and level-shift offset, mV sigma (1) | 13 or less | 10.6 |  |  | schematic front end | met |
| one_margin, least one level less the trip point, mV | 30 or more | 127.2 | 85.4 | 44.6 | schematic front end, extracted core | met |
| zero_margin, trip point less the highest zero level, mV | 30 or more | 40.8 | 42.3 | 45.7 | schematic front end, extracted core | met |
| decision_time of the core alone, signoff/comparator.toml, ns | 1.5 or less | 0.880 | 0.566 | 0.407 | extracted core | met |

(1) From 40 mismatch samples at slow_cold. The offset is the trip point at code 0, found by bisection in each run.

(2) The row is open and listed in signoff/pending. At fast_hot vdd is itself 1.32 V, so a node that passes either rail by any amount breaks the limit, and every CMOS edge of useful speed does by a few tens of millivolts. The attempts are described under Rail excursions at fast_hot and Inverter input beside its output in doc/failures.rst, and each one that did not close the row is recorded in doc/attempts, which the row names as out of reach.

(3) From `make ber` at 0788737, which runs the sensitivity bench at tt and fast_hot. The row is judged at tt. Each sensitivity is bisected to 1 mV in three rounds of three amplitudes, and the next lower amplitude tried fails (23.3 mV on both at tt, 28.3 mV on both at fast_hot). Bisected finely, the model decodes from 23.52 and 29.17 mV (doc/sweeps.rst).

The squarer gives a one level of 183.1, 140.0 and 100.8 mV at its output at 7.25 GHz at slow_cold, tt and fast_hot, and the level shift passes 0.945, 0.939 and 0.923 of it (flatness bench, whole chain with the clock held low).

![Squarer DC output against carrier frequency](doc/flatness.png)

The plot is made by `python3 -m measure.plots build/signoff/romslicer/spec doc` from the flatness runs of the same sign-off run.

## Threshold code

The code is 8 (code3 high), held at every corner in benches/code.inc.
It was chosen at typical as the code with the largest least margin over the three corners, from nominal runs of the yield bench on the drawn core (`signoff sim signoff/romslicer.toml yield --corner slow_cold,tt,fast_hot --samples 0`, with the code changed in benches/code.inc).
Those runs were made before the last change of the SR latch tracks, which moved the trip points by 0.3 mV or less.

| Code | Least margin, mV | Where |
|---|---|---|
| 7 | 35.6 | zero, slow_cold |
| 8 | 40.3 | zero, slow_cold |
| 9 | 38.2 | one, fast_hot |

At code 8 the trip point sits in this window of levels at the preamp input at the clock edge (nominal yield runs of the same CI run).

| Corner | Highest zero, mV | Trip point, mV | Least one, mV |
|---|---|---|---|
| slow_cold | -1.1 | 39.7 | 166.9 |
| tt | -0.8 | 41.4 | 126.8 |
| fast_hot | -0.8 | 44.9 | 89.5 |

The threshold LSB is about 5.0, 5.4 and 5.8 mV at the three corners (half the difference of the trip points at codes 7 and 9, decision bench on the schematic).
Codes 1 to 3 lie within the offset spread of the front end and comparator together, so a part can decide ones with no input, and at code 0 the offset alone decides.

## Start-up search

With search high the logic measures each part's zero level on a quiet input and applies a trip point a pin-set margin of codes above it, with a six-code pedestal in the preamp that lowers the scale while it runs (datasheet, section Start-up threshold search).
The startup bench runs the whole chain on transistors (schematic front end, extracted comparator) with rtl/threshold_search.sv co-simulated in Icarus Verilog through XSPICE d_cosim.
clk, rstn, search, the code pins and q enter the logic through adc_bridge instances at vdd/2, and trim, pedestal and ready leave it through d_buffer instances at the clock-to-output of the kit's sg13g2_dfrbp_1 (0.29, 0.19 and 0.13 ns at 1.08, 1.2 and 1.32 V, picked from vdd) and dac_bridge instances with 50 ps edges.
trim and pedestal then drive the preamp through the kit's sg13g2_buf_1, which signoff brings in as transistors from the kit's standard-cell SPICE.
Icarus runs once in a process and XSPICE starts it again at every analysis, so the deck leaves the logic out of its AC calibration and puts it in by the reset before the transient.
rstn is released between two edges, the input stays quiet through the search, and the first burst ends at the 26th edge after the release, two edges after the latest ready.
From the first edge at which ready is high every q read counts: the quiet zeros and 16 bits at 40 mV in bit_errors (the row startup), and 16 bits at 20 mV in low_bit_errors (the row startup_low).

| Figure (startup bench, margin 1) | slow_cold | tt | fast_hot |
|---|---|---|---|
| bit_errors, quiet reads and 16 bits at 40 mV | 0 | 0 | 0 |
| low_bit_errors, 16 bits at 20 mV | 0 | 0 | 0 |
| applied code (c0 + 1) | 8 | 8 | 8 |
| first edge with ready high, after the first edge after the release | 24 | 24 | 24 |
| zero level at the preamp input during the search, mV | -0.14 | -0.15 | -0.16 |
| delay from the clock edge to the code pins at the preamp, ns | 0.42 | 0.29 | 0.21 |

The figures are from `signoff sim signoff/romslicer.toml startup --corner slow_cold,tt,fast_hot -j 3` at 3eee801, with a 4 ps step; at 6 ps the typical run reads the same bits, code and ready edge, a zero level 0.1 uV apart and a code delay 1.3 ps shorter.
The code delay is taken at the first trim change, to the last code pin to cross vdd/2. code3, whose switch is the largest, moves 0.53, 0.36 and 0.26 ns after the edge at its first change.

The least burst that decodes 16 bits after the search, bisected to 1 mV on the same chain with the logic (searchsens, `make search-sweeps`), is 11, 12 and 15 mV at slow_cold, tt and fast_hot, against 20.0, 24.2 and 30.0 mV at code 8 without the search (sensitivity bench, `make ber`).
With 40 mismatch samples at slow_cold and at fast_hot (`make search-sweeps`, the seeds of every other 40-sample run) every sample decodes its quiet reads, its 16 bits at 40 mV and its 16 bits at 20 mV after its own search.
Their zero levels spread from -23.0 to 20.6 mV at slow_cold and from -22.2 to 17.9 mV at fast_hot (10.6 and 9.9 mV sigma), the applied codes from 3 to 12 and 3 to 11, and ready is high from the 24th edge in every run. The sample with the lowest zero level, sample 34 at both corners, applies code 3 and decodes.
At margin 0 every corner applies code 7 to the nominal part and decodes.
doc/sweeps.rst holds those records and the bit-error waterfall of the model with the search.

## Mismatch, sweeps and crossings

With 40 mismatch samples the whole of each sample is drawn, front end and extracted comparator together, and the comparator is then fed the worst levels of its own front end.
The yield row decodes in 40 of 40 samples at slow_cold in the CI run, and the sweep in doc/sweeps.rst (`make sweeps`) in 40 of 40 at fast_hot and at typical.
The front-end offset at the preamp input is 10.6 mV sigma, and the comparator offset 1.63 mV sigma, both at slow_cold.

doc/crossings.rst (`make crossings`) holds the flatness, margin, decision-time and device-voltage rows at slow_cold, at fast_hot with vdd 1.08 V and vcc 2.6 or 2.8 V, and with slow transistors against best-case passives and fast transistors against worst-case passives.
Every row is met there except thin_oxide with fast transistors at vdd 1.32 V, for the reason given above.
At the supply crossings the preamp input common mode is 0.334 V at slow_cold and 0.318 V at fast_hot with vcc 2.8 V and vdd 1.08 V, and 0.290 V at fast_hot with vcc 2.6 V and vdd 1.08 V (operating point of the feoffset bench, schematic).

## Blocks

| Block | File | Contents |
|---|---|---|
| squarer | cells/squarer.sp | 3 pF input coupling and bias, matching delay, input followers, Gilbert cell with sixteen npn13G2 instances per quad transistor, 1 mA tail, 1.03 kohm loads with 200 fF |
| levelshift | cells/levelshift.sp | input followers on PMOS-diode collectors, unbypassed drop resistors into a middle node with thick-oxide sinks, output followers on vdd with their sinks, and the replica that sets every current and ends in an NMOS diode |
| bias | cells/bias.sp | reference diode for nbh, 25 uA sink for the preamp |
| preamp | cells/preamp.sp | degenerated PMOS pair, resistive loads, binary threshold current into outn and a six-unit pedestal current into outp, each with a matching dummy on the other load |
| strongarm | cells/strongarm.sp | PMOS-input StrongARM latch and its clock buffer |
| srlatch | cells/srlatch.sp | cross-coupled keepers set through two inverter stages, every source on a rail |
| comparator | cells/comparator.sp | preamp, strongarm and srlatch, drawn as one core |
| romslicer | cells/romslicer.sp | wiring of the blocks |
| threshold_search | rtl/threshold_search.sv | start-up search logic in kit standard cells, which drives the code and pedestal pins |

Each current that is copied from ibias in the vcc domain flows in an sg13_hv_nmos of 1 um length on the bias line nbh, 50 uA per 20 um of width.
The level shift has no loop. Its replica copies the squarer load and one side at a quarter of its current and ends in an lv NMOS diode, so the replica current is the follower emitter voltage less a VBE and a VGS over four drop resistors, and the preamp inputs sit at that VGS (0.32, 0.27 and 0.23 V at slow_cold, tt and fast_hot). An sg13_hv_pmos mirror senses the replica current and feeds the references of the drop sinks and the output sinks.
The drop sinks are thick-oxide because the middle nodes reach 1.6 V with an overdriven input, and the output followers' collectors sit on vdd so that their VCE never exceeds vdd.
The comparator and front-end files carry no estimated wire loads, because the drawn blocks' extraction provides them. cells/frontend.sp wires squarer, level shift and bias into the drawn front end.

## Front-end layout

The squarer, level shift and bias are drawn as one block by layout/frontend.py, which reads every device size from the netlists and places the PDK's PCells and the kit's fixed npn13G2 cell.
`make layout` writes build/layout/frontend.gds beside the comparator, and `signoff run signoff/frontend.toml` checks it and holds its path skew.

![Drawn front end](doc/frontend_layout.png)

- Squarer: the 64 quad cells form eight rows of eight, one transistor a row, in common centroid, and the bottom pair's two Nx=4 devices sit in a 2 by 4 checkerboard in the middle. The quad emitters meet the bottom pair on straps over the array.
- Input paths: drawn as mirror images about the vertical axis, the inp path on the left, with the coupling capacitors outside, each on its own side.
- Level shift: above the array, the p half left and the n half right, each with its followers on the array's columns, its drop resistor in two pieces outside the spines, and its sinks beside them. The replica and the mirrors lie in two rows above.
- Sinks and bias: below the array.

| Pin | Layer |
|---|---|
| inp, inn | TopMetal1 |
| outp, outn, vdd | Metal3 |
| vcc, gnd, ibias, ipre | Metal2 |

The figures below are from `signoff run signoff/frontend.toml` at a453063 (SIGNOFF PASS). The skew is the lag of the quad's differential base signal behind the bottom pair's, from the coupling capacitors on, read from the extracted netlist (capacitance only) by benches/skew.sp.

| Check or row | Result |
|---|---|
| DRC, the PDK's KLayout deck | 0 violations |
| LVS | match, 164 devices and 9 ports |
| wiring capacitance of the extraction (frontend.wiring_fF) | 1212.8 fF |
| area (frontend.area_um2) | 37902 um2 |
| path_skew, the larger of 6 and 8.5 GHz, limit 4.9 ps (15 degrees at 8.5 GHz) | 2.72 ps at slow_cold |
| planted fault quad_row_base, one quad row on the wrong base net | caught by LVS |
| planted fault delay_resistor_length, the matching-delay resistors ten times too long | caught by path_skew (24.6 ps) |

| Corner | Skew at 6 GHz, ps | Skew at 8.5 GHz, ps | Phase at 8.5 GHz, degrees | Base wiring lag, estimate, ps | Skew at 8.5 GHz with that lag, ps |
|---|---|---|---|---|---|
| slow_cold | 2.72 | 2.64 | 8.1 | 0.77 | 3.40 |
| tt | 1.27 | 1.36 | 4.2 | 0.66 | 2.02 |
| fast_hot | -0.24 | 0.01 | 0.0 | 0.55 | 0.56 |

Extraction is capacitance only, so the resistance of the quad base wiring is an estimate from the drawn first metal: 3.7 ohm against the 40 ohm matching resistor, with no via in the path. Its lag, that resistance times the quad input capacitance, is added in the last column.
The drawn front end loses about 15% of its one level against the schematic with estimated wire loads, mostly to the quad emitter nodes (37 fF each, 28 fF of it the kit cells' own emitter metal), and every whole-chain run takes about twice as long.

## Comparator layout

The comparator core is drawn by layout/comparator.py, which places the PDK's PCells (library SG13_dev) and draws every wire explicitly.
`make layout` writes build/layout/comparator.gds and `make layout-plot` the plot below. `signoff run signoff/comparator.toml` checks the layout and simulates its extracted netlist, and signoff/romslicer.toml simulates that netlist in every bench that holds the comparator.

![Drawn comparator core](doc/comparator_layout.png)

The preamp, the StrongARM latch and the SR latch are stacked on one vertical axis, and each is drawn as two mirror images about that axis.
The left half carries the inp side (preamp outp, StrongARM outn, SR reset half), so that the two signal paths see matched wiring.

- Preamp: the input pair is split into quarters in the order A B B A with a dummy at each end, in an n-well of its own tied to the tail. The reference, tail and threshold sources are units of 4 um by 0.5 um. The tail halves lie on either side of the reference. The four threshold sources, the pedestal source at the outer end and their switched-off copies form one row, with each NMOS switch under its source. The code copies are on the left and the pedestal copy on the right, so each side carries the same devices. The pair drains reach tracks that run over the pair, so that both outputs cross the same strips. Each load is two 18 um pieces of rppd in series, and the kickback filters sit over the loads.
- StrongARM: the input pair and both cross-coupled pairs are single fingers in the order A B B A on the axis. A device with an odd number of fingers is drawn with twice as many at half the width, because an odd count has no common centroid. The clockb track runs between the two gate tracks of the latch, to keep the outputs apart.
- SR latch: one row, NMOS devices at the axis and PMOS devices outside, with the set half on the right. q and qb share one track, each in its own half.

Every n-well has its own ties and the substrate is tied along the ground tracks, so the core needs no taps from outside.
The pins are labelled in the top cell:

| Pin | Layer |
|---|---|
| inp, inn, clk, code3 to code0, pedestal, ipre | Metal2 |
| q, qb | Metal3 |
| vdd, gnd | Metal2 |

The figures below are from `signoff run signoff/comparator.toml` on the drawn core with the pedestal (SIGNOFF PASS). The decision times and trip points at code 8 are from the decision bench on the extracted netlist. The schematic figures beside them are from `signoff sim signoff/comparator.toml decision --schematic` at a15f3a3, before the pedestal was added, which simulates the same netlists without wire loads.

| Check or row | Result |
|---|---|
| DRC, the PDK's KLayout deck | 0 violations |
| LVS | match, 57 devices and 13 ports |
| wiring capacitance of the extraction (comparator.wiring_fF) | 292.1 fF |
| area (comparator.area_um2), 69.7 by 67.6 um | 4709 um2 |
| planted fault latch_inputs_open | caught by LVS |

| Corner | decision_time, extracted, ns | schematic, ns | trip point, extracted, mV | schematic, mV |
|---|---|---|---|---|
| slow_cold | 0.879 | 0.669 | 40.2 | 40.0 |
| tt | 0.566 | 0.393 | 41.7 | 42.4 |
| fast_hot | 0.407 | 0.303 | 45.0 | 44.8 |

Before the pedestal was added the extracted core tripped at 40.14, 41.71 and 44.96 mV at code 8 (decision bench at a15f3a3), and after it at 40.17, 41.71 and 44.96 mV, so the pin mode is unchanged. The core grew from 61.6 to 69.7 um in width.

The decision time is held to the specification's 1.5 ns at every corner in signoff/comparator.toml.

## Search logic

rtl/threshold_search.sv is the start-up search in synthesisable SystemVerilog, with the ports clk, rstn, search, code[3:0], q, trim[3:0], pedestal and ready (the sequence is in the datasheet under Start-up threshold search).
Its release of rstn passes a two-stage synchroniser, every output comes straight from a flip-flop, and each trial settles for three periods before its two decisions are counted.

The search bench (measure/searchbench.py, the `search` bench of signoff/romslicer.toml, also `make search`) compiles the logic with the real-number model and model/search_bench.sv in Icarus Verilog and runs it twice, with the parameters of tests/cases/model_tt.params and of tests/cases/model_slow_cold.params, whose bias-line kicks have opposite signs.
It moves the zero level over plus and minus 3 sigma of the front-end offset and beyond both ends of the scale, and across every code boundary in 0.1 mV steps at margins 0 and 1. It covers margins 0 to 15, noise at 0.5 mV rms (the comparator and front-end estimate at fast_hot) and three times it, a burst at every edge of the search, a reset at every edge, a change of search while it runs, bursts on the decisions that the pipeline must leave out, and the pin mode at all 16 codes.
From the first edge at which ready is high it checks every q read: decided with the final code, and zero on a quiet input.
model/search_reset.sv drives every input, q included, unknown through reset, keeps q unknown for five periods after the release, and counts the unknown outputs at every edge.
The bench prints `failures` (the failed checks of both parameter sets) and `unknown_outputs`, which the rows search_bench and search_reset hold at 0.

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow for ihp-sg13g2 (`make flow`, and the `flow` bench in CI), with the constraints of flow/constraint.sdc and the settings of flow/config.mk.

| Constraint | Value | Reason |
|---|---|---|
| clock | 4 ns, CORNERS slow and fast, derate 0.95 early and 1.05 late | 250 Mbit/s, at both kit corners |
| q | arrives 0.41 to 0.88 ns after the clock edge, driven like an inv_1 | the SR latch's output stage |
| trim3 to trim0, pedestal | at the preamp 0.1 to 0.5 ns after the edge; 10, 7, 5.5, 5.5 and 8.5 fF | each loads its switch and the dummy switch (1.49 fF per um of width at 0.13 um), with 4 fF of wire |
| ready | within 2 ns of the edge; 10 fF | read by the system at the next edge |
| search, code3 to code0, rstn | one period, no hold check | static pins set before the release; rstn clears every flip-flop directly and the release is synchronised |

Port delays count from the mean arrival of the clock tree at the registers, which the comparator's clock is taken to share.

| Figure of the routed block (flow bench) | slow | fast |
|---|---|---|
| setup slack, ns | 0.0545 | 0.3166 |
| hold slack, ns | 0.2821 | 0.0580 |

Router, antenna and placement violations are 0. The block holds 180 cells in 9435 um2 of core inside a die of 140 by 140 um, the least that the kit's power ring takes, and one flow run takes about 2.5 minutes on 2 cores.

![Routed search logic](doc/search_layout.png)

The plot is drawn from the flow's final GDS by `make flow-plot`.

## Benches

| Bench | Deck | Figures | CPU minutes a run |
|---|---|---|---|
| prbs | benches/prbs.sp | whole chain, PRBS7 with 127 checked bits at 250 Mbit/s: bit_errors, power_mw, preamp_cm_v, preamp_cm_min_v, pin_mv | 7.9 (slow_cold), 7.2 (tt), 5.6 (fast_hot) |
| prbs400 | benches/prbs400.sp | the same at 400 Mbit/s with 1.25 ns bursts (typical) | 4.5 |
| flatness | benches/flatness.sp | whole chain with the clock low, 40 mV at the pins from 6 to 8.5 GHz: ripple_db (by the post step), one_mv, shift_gain | 1.0 (tt), 2.1 (fast_hot) |
| offset | benches/offset.sp | comparator trip point at code 0 by bisection: offset_mv | 0.19 |
| yield | measure/yieldbench.py with benches/yield_frontend.cir and benches/yield_levels.cir | front end of one sample with the bursts 11010 at 40 mV, then 16 bits of its worst levels into its comparator, and in a nominal run the trip point by bisection: decoded, one_mv, zero_mv, trip_mv, one_margin_mv, zero_margin_mv | 0.36 a sample, 0.48 nominal |
| decision | benches/decision.sp | trip point, then 1 mV of overdrive after an opposite decision: tdec_ns | 0.42 (slow_cold) |
| noise | benches/noise.sp | static trip point at the chosen code, then input-referred comparator noise, an estimate from .noise: vn_mv | 0.02 |
| stress | benches/stress.sp | whole chain with one burst ten times overdriven, devices of the IP only: vce_max_v, vmos_max_v | 0.27 |
| feoffset | benches/feoffset.sp | squarer and level-shift offset at the preamp input with no input: offset_mv | 0.013 |
| sensitivity | measure/sensitivity.py with benches/sensitivity_frontend.cir, sensitivity_comparator.cir, sensitivity_code.cir, sensitivity_chain.cir and the decision deck | block runs that give the model its parameters, then the least amplitude that decodes 16 bits, on the model bisected to 1 mV in rounds of three, and on the whole chain at the model's figure and a millivolt below it, then in millivolt steps until one decodes and the next lower fails: transistor_mv, model_mv, error_pct | 11.6 in all (tt), of which 1.0 a chain run |
| startup | benches/startup.sp | whole chain with the search logic co-simulated, search with margin 1 on a quiet input, then 16 bits at 40 mV and 16 bits at 20 mV: bit_errors, low_bit_errors, quiet_reads, checked_bits, code, ready_edge, zero_mv, code_delay_ns, pin_mv | 2.3 to 2.4 |
| searchsens | measure/searchsens.py with the startup deck and benches/stimulus/search_bursts.inc, in sweeps/romslicer.toml (outside CI) | the startup deck with the level bits once after the search, at margin 1: the least amplitude that decodes, bisected to 1 mV in rounds of three runs side by side: least_mv, fail_mv, runs, code, ready_edge, zero_mv, cpu_minutes | about 8 a run, 24.5 in all at tt |
| driftchain | measure/driftchain.py with the startup deck, benches/held.inc and benches/stimulus/held.inc, in sweeps/romslicer.toml (outside CI) | one part searched by the logic with margin 2 at one extreme of temperature and supplies and then given the level bits once, and at the other extreme the same chain with that code and the pedestal held at the buffer inputs, 16 quiet reads and the level bits once. The part, the extreme of the search and the amplitude are given as `--at part=13` (or `part=nominal`), `--at searched=cold` (or `hot`) and `--at amplitude_mv=18`, and the run fails without them. The part is not `--at seed`, because signoff passes the sample seed under that name: code, quiet_errors, bit_errors, amplitude_mv, zero_mv, searched_quiet_errors, searched_bit_errors, searched_zero_mv, ready_edge, cpu_minutes | 5.7 a part at tt |

The yield bench is a command bench with two decks that include the same sample header, so the front end and the comparator carry one mismatch draw.
The comparator deck drives its levels through the level shift's output network (150 ohm, then 5 kohm bypassed by 15 pF on each side), because the front-end run already holds the memory of the real chain.
The bursts are set to 40 mV at the pins by an AC run of the same circuit before each transient, and each bench prints the pin amplitude it applied.
The PWL envelopes in benches/stimulus are generated by `python3 -m measure.stimulus`.
The measurements (PRBS7, bit checking, levels at the clock edges, decision time, ripple, device stress) are in the `measure` package, with tests in tests/.

### CPU budget

CI must land within 120 minutes on a 2-core machine, so the runs of `make check` are held under 200 CPU minutes as `.ci/run` counts them.
A CPU minute here is one minute of user and system time.
The figures are from `make check` at 45dd7ca held to two cores of an 8-core machine that other work shared (`taskset` to two cores, `signoff run -j 2`, NUM_CORES=2 for the flow), which took 81.2 CPU minutes and 42 minutes of wall time.
Each run's share is read from the file times of its run folder and scaled so that the runs add up to the measured total, and the column for 6a5669e applies to those shares the ratios of the paired runs in the table after it.
The CI run of 15c3620 counted 204.4 CPU minutes with all eight cores of its machine busy, about 2.2 times the same work here, so the two counts compare only as ratios.

| Bench | Rows | Runs | CPU minutes at 6a5669e | now |
|---|---|---|---|---|
| prbs | prbs_tt, prbs, power, preamp_cm, preamp_cm_low | 3 | 20.7 | 20.7 |
| yield | yield, one_margin, zero_margin | 43 | 19.9 | 15.8 |
| sensitivity | model_agreement | 1 | 13.2 | 11.6 |
| offset | offset_sigma | 40 | 11.4 | 7.8 |
| startup | startup, startup_low | 3 | 7.0 | 7.0 |
| planted faults | one_margin at every corner for each of the two circuit faults, search_bench | 7 | 5.2 | 3.0 |
| prbs400 | prbs400 | 1 | 4.5 | 4.5 |
| flatness | flatness, shift_flatness | 3 | 4.0 | 4.0 |
| decision | decision_time, here and in signoff/comparator.toml | 4 | 1.8 | 1.8 |
| flow | flow_violations, flow_setup, flow_hold | 1 | 1.6 | 1.6 |
| stress | npn_vce, thin_oxide | 3 | 0.8 | 0.8 |
| feoffset, fenoise, noise, search | frontend_offset, frontend_noise, noise, search_bench, search_reset | 47 | 0.8 | 0.8 |
| tests, model check, layout, extraction, DRC and LVS | | | 1.9 | 1.9 |
| total | | | 92.7 | 81.2 |

Each cut was run before and after on the same seeds and corners, and the figures that it feeds were compared.

| Bench | Change | Run compared | CPU minutes before | after | Figures |
|---|---|---|---|---|---|
| offset | bisection runs with steps of up to 20 ps in place of 10 ps | 40 samples at slow_cold | 14.2 | 9.8 | every offset of the 40 samples at slow_cold and of 10 samples each at tt and fast_hot within one bisection step (0.16 mV), four of the 60 moved by one step, sigma 1.833 and 1.840 mV at slow_cold |
| yield | front-end pattern 11010 without its lead-in zero, comparator steps of up to 100 ps | 40 samples at slow_cold and the nominal run of each corner | 31.1 | 24.7 | every decision the same (39 of 40 samples decode before and after), trip points and margins equal at the three corners, worst one levels within 0.016 mV and zero levels within 0.0003 mV |
| sensitivity | the whole chain first at the model's figure and a millivolt below it, and the code-0 sampler without the trip after a one, which no parameter reads | fast_hot, the two runs side by side, and tt | 12.0 | 10.5 | every figure and every model parameter equal at both corners, with 2 chain runs in place of 3 and 12 comparator runs in place of 24 |

Wherever the model's figure brackets the chain's threshold, as at tt and fast_hot, the chain runs that fix the sensitivity are the same ones as before, and elsewhere the walk keeps its resolution of 1 mV.
The planted faults rerun the nominal yield runs, so they gain the yield cut as well.
With steps of up to 40 ps the offset bench took 7.6 CPU minutes, but in one sample the first decision, which starts from the operating point, then turned and took the bisection 0.9 mV away, so the bench stays at 20 ps.
The whole-chain benches keep their steps. At slow_cold the one level at the preamp input is already 1.1% under that of 4 ps steps at 6 ps and 2.7% under it at 8 ps, and a larger bound on the step lets the truncation error pass a loss of about 5%.

After the cuts the whole-chain runs at fixed steps take most of the budget: prbs (25%), yield's front ends (about 15%), sensitivity (14%, of which the comparator block runs that give the model its parameters are about 80%), startup (9%) and prbs400 (6%).
signoff starts the runs in the order of the rows that need them, the rows of the locked limits file first, so the order of the [[bench]] entries sets nothing.
On two cores the runs above overlapped to the end, and the last of them ended 38 minutes after the first began.

## Model

model/ holds a real-number model of the chain in SystemVerilog for Icarus Verilog (`iverilog -g2012`, versions 12 and 13).
Its input is the peak differential burst amplitude at the pins, held constant between steps, so the model stands for the envelope and not the carrier.

| Module | File | Equation |
|---|---|---|
| squarer | model/squarer.sv | target squarer_gain a^2 / (1 + (a / squarer_knee)^2), through one pole at squarer_pole |
| levelshift | model/levelshift.sv | shift_gain times its input and tail_gain m, plus shift_offset, where m is the squarer's drive through one pole of time constant tail_time |
| comparator | model/comparator.sv | the input, its fast part held within plus and minus preamp_limit and the tail added unlimited, through one pole at comparator_pole (the preamp), read sample_delay after the rising clk edge; one when that value plus a Gaussian sample of rms noise exceeds trip_offset plus the threshold term, and trip_memory more after a decided one, on q and qb decision_time after the edge |
| romslicer | model/romslicer.sv | the three in a chain, with the ports envelope (real), clk, code[3:0], pedestal, q and qb |

Both poles are solved in closed form, so the model has no time step.
The squarer output settles toward its target between envelope steps, and it hands the level shift its present value and that target. The comparator follows the same piece in closed form through its own pole, and keeps the piece before the last step for a sampling instant that lies just before the edge.
The threshold term is (1 - b) (trip_step code + pedestal_offset pedestal). It starts to move code_delay after the edge at which the code or the pedestal changes (the flip-flop and the buffer ahead of the preamp switches) and settles through the comparator pole, so the decision at that edge is still made with the old code.
b stands for the bias line ipre, which every unit source of the code and the pedestal shares. A switch that opens lets its source's drain rise to vdd, and the source couples that step into ipre, so all the other sources lose current for a few periods, and a switch that closes does the opposite. b therefore steps by bias_kick for each unit switched off, less each unit switched on (the pedestal counts six units), at the same instant as the code, and decays with bias_time.
The product of the term and b is a sum of exponentials, each entering the pole at a step, and it is summed in closed form as well.
q and qb are unknown until the first decision, as in the SR latch at power-up.
The Gaussian samples are drawn by Box-Muller from a 64-bit linear congruential generator, seeded by the testbench.

The code-path block run of the sensitivity bench (benches/sensitivity_code.cir) drives the code and pedestal pins of the extracted comparator through kit buffers from a step one flip-flop delay after the first edge.
It bisects the trip point one and two periods after a step that turns bit 3 off (code 15 to 7) and one that turns it back on (7 to 15), each against the final code held through the same input and after the same zero decisions, and fits bias_kick and bias_time to the four differences by least squares.
The model's single bias line with one time constant cannot follow both directions, because the line recovers faster after units are switched off than after they are switched on.
The table gives the run of `signoff sim signoff/romslicer.toml sensitivity --corner tt` on the extracted comparator that set the typical parameters below, which fitted bias_kick 0.0120 and bias_time 2.45 ns.

| Step, read | Extracted comparator, mV | Model, mV |
|---|---|---|
| 15 to 7, one period | -0.732 | -0.508 |
| 15 to 7, two periods | -0.176 | -0.231 |
| 7 to 15, one period | 1.699 | 1.804 |
| 7 to 15, two periods | 0.527 | 0.502 |

The model misses the first read after the fall by 0.22 mV and the other three reads by 0.11 mV or less.

The tail and the limit come from two block runs of the sensitivity bench. The whole chain at the threshold code with the clock running takes 16 ones at 400 mV and then 16 quiet edges, and tail_gain and tail_time are fitted by least squares to the preamp input at those edges, less what the model's own squarer leaves there. The comparator alone is then driven with the chain's own preamp-input waveform of the last strong burst, its trip point is bisected at the next edge, and preamp_limit is solved so that the model's own 400 mV burst leaves the same memory.
preamp_limit is an effective value, not the pair's own range, because the model's squarer overstates a 400 mV burst (855 against 575 mV at tt). After 64 ones at 400 mV the model's preamp input at the next four edges is within 0.08 mV of the transistors' at slow_cold and tt, and at fast_hot, where the circuit's tail changes sign, the one term misses by 0.08 mV (`python3 -m measure.model stretch PARAMS`, against the stretch runs of the schematic front end).

The parameters are read from a file with one name and value a line in SI units, with comment lines beginning with #.
Every name of the table must be given exactly once, and any other line fails the run.

| Name | Unit | Typical (tests/cases/model_tt.params) |
|---|---|---|
| squarer_gain | V/V^2 | 103 |
| squarer_knee | V | 0.095 |
| squarer_pole | Hz | 4.4e8 |
| shift_gain | V/V | 0.94 |
| shift_offset | V | -0.0005 |
| tail_gain | V/V | 0.0008 |
| tail_time | s | 4.1e-9 |
| trip_offset | V | -0.0003 |
| trip_step | V per code | 0.0052 |
| trip_memory | V | 0.0007 |
| pedestal_offset | V | -0.0312 |
| comparator_pole | Hz | 1.8e8 |
| preamp_limit | V | 0.066 |
| code_delay | s, from the clock edge | 0.29e-9 |
| bias_kick | per unit switched | 0.012 |
| bias_time | s | 2.5e-9 |
| sample_delay | s, from the clock edge | -16e-12 |
| decision_time | s | 0.57e-9 |
| noise | V rms | 0.00027 |

model/pattern_bench.sv drives the envelope and clock with the timing of the transistor benches (bursts stepped at the midpoints of their 50 ps edges, the clock rising at the end of each burst) and prints `bits = N errors = M`.
The first bit is a lead-in zero and is not checked.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +amplitude=V | required | peak differential burst amplitude at the pins |
| +code=N | 8 | threshold code |
| +pattern=NAME | level16 | level16 (the 16 bits of measure/stimulus.LEVEL_BITS, repeated) or prbs15 |
| +bits=N | 16 or 32767 | checked bits |
| +seed=N | 1 | noise seed |
| +noise=V | from the file | noise rms in place of the file's entry |
| +max_errors=N | 0, no limit | stop once this many errors are counted |
| +period=S, +burst=S | 4e-9, 2e-9 | bit period and burst length |
| +levels | | print the noise-free comparator input, after its pole, and the preamp input at each sampling instant |
| +stretch=N, +stretch_amplitude=V | 0 | N ones at that amplitude before the pattern |
| +pedestal=N | 0 | pedestal off (0) or on (1) |

measure/model.py runs it from Python (`decodes`, `sensitivity`), and measure/ber.py makes the bit-error record of `make ber`.
tests/cases/model_tt.params and tests/cases/model_slow_cold.params are test inputs with values rounded from sensitivity bench runs at those corners; at slow_cold the bias line kicks the other way (bias_kick -0.0076 per unit, bias_time 1.6 ns). The model's own parameters come from the sensitivity bench, which writes them from the block runs of its corner into model.params in its run folder.
With the search, measure/ber.py applies the code that the search settles on for the model's own quiet level (the lowest code whose trip point with the pedestal lies above shift_offset, plus the margin) with the pedestal on.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45, KLayout, Magic and Netgen, and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the prbs bench at typical and prints the decoded bits and the errors |
| `make layout` | draws the comparator core into build/layout/comparator.gds |
| `make layout-plot` | draws the core and plots it into doc/comparator_layout.png |
| `make check` | runs the tests and the model check, draws the comparator core, builds the search logic for co-simulation, then runs `signoff run` on every configuration in signoff/ |
| `make model-test` | compiles the model in Icarus Verilog and runs model/check_bench.sv on tests/cases/model_tt.params |
| `make search` | runs the search bench and its reset test into build/search |
| `make flow` | takes the search logic through the kit's stock OpenROAD flow into build/flow |
| `make flow-plot` | plots the routed search logic into doc/search_layout.png |
| `make cosim` | compiles rtl/threshold_search.sv into build/cosim/threshold_search.vvp for the startup deck |
| `make startup-margin0` | the startup bench at the three corners with a margin of 0 codes, into build/startup-margin0 (outside CI) |
| `make search-sweeps` | searchsens at every corner, the startup bench with 40 samples at slow_cold and fast_hot and at margin 0 at every corner, and the model's bit-error ratio with the search, recorded in doc/sweeps.rst (outside CI; needs `make ber` first) |
| `make search-plot` | draws doc/search_timing.png from the startup run folder given as RUN, or else from a typical startup run that it makes first |
| `make sweeps` | 40-sample yield at fast_hot and typical, recorded in doc/sweeps.rst (outside CI) |
| `make crossings` | the corner crossings, recorded in doc/crossings.rst (outside CI) |
| `make ber` | the sensitivity, noise and fenoise benches at every corner, then the bit-error ratio against burst amplitude from the model at code 8, recorded in doc/sweeps.rst (outside CI) |
| `make datasheet` | the runs behind the datasheet plots, and the plots (outside CI; the waterfall needs `make ber` and `make search-sweeps` first) |

`.ci/run` installs make, patch, iverilog and time from Debian and the Python packages (numpy, scipy, pytest and matplotlib from PyPI), checks for the OpenROAD flow under `$FLOW_HOME`, runs `make check`, prints its wall time and its CPU minutes (user and system time of every run), prints signoff/pending and fails on SIGNOFF FAIL.
The corners and limits are in signoff/romslicer.limits.toml, a copy of the locked file, and the project's own rows are in signoff/romslicer.toml and signoff/comparator.toml.
The planted faults are the matching-delay resistors drawn ten times too long (caught by one_margin), the squarer load capacitors drawn ten times too large, which puts the squarer pole near 70 MHz (caught by one_margin; the front-end block run of the sensitivity bench then gives the model a squarer_pole of 138 MHz and a squarer_gain of 74 against 437 MHz and 103, because the step no longer settles in its windows), a via left out between the preamp outputs and the StrongARM inputs in the layout script (caught by LVS), and the search logic counting q one edge early, from the edge right after it writes a trial (caught by the search bench).
Design failures and their fixes are kept in doc/failures.rst, and the reviews of the plans and releases in doc/design_review.rst.
