# romslicer

romslicer is the energy-detection back end of an impulse-radio UWB receiver, designed on IHP SG13G2.
It takes differential 6 to 8.5 GHz pulse bursts from the LNA and delivers on-off-keyed bits at 250 Mbit/s from 40 mV peak bursts.
A Gilbert-cell squarer on npn13G2 forms the burst energy, with matched delays in its two input paths so that it squares rather than mixes.
An RC pole in its loads keeps the envelope, and a level shift of two emitter followers with an unbypassed drop between them hands it down to a 1.2 V clocked comparator: a degenerated PMOS preamp with a 4-bit threshold current, a StrongARM latch and an SR latch.
A bit is decided at each rising clock edge, which the system places at the end of each burst.
The threshold is set in one of two modes. With search low the code pins set it directly, and code 7 is the product's code.
With search high a start-up search measures the part's own zero level on a quiet input and sets the trip point a pin-set margin of codes above it. With the operating margin of 2 codes the least burst that decodes falls from 24.2 to 16 mV at tt.
The datasheet is doc/datasheet.rst.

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

## Results

Both analog blocks are drawn: the front end (squarer, level shift and bias) and the comparator core (preamp, StrongARM latch and SR latch).
Every bench that holds them simulates their extracted netlists (wiring capacitance, no wire resistance), except the comparator noise estimate, which needs the preamp and latch schematics apart.
All figures are from ngspice 45 with the PDK's devices, except the model's sensitivity and the bit-error ratio, which come from the real-number model in model/.

The table gives each row of the specification and of the project at the three corners: slow_cold (ss, vdd 1.08 V, vcc 2.6 V, -20 C, worst-case passives and npn13G2), tt (1.2 V, 2.7 V, 27 C) and fast_hot (ff, 1.32 V, 2.8 V, 85 C, best-case passives and npn13G2).
The figures are from the run of `.ci/run` on a clean clone of 7b30465 held to two cores of this machine (`signoff run signoff/romslicer.toml`, SIGNOFF OPEN, with signoff/frontend.toml and signoff/comparator.toml SIGNOFF PASS), which took 98.5 minutes of wall time and 182.2 CPU minutes.
The schematic column gives the same row with both blocks as schematics without wire loads (`signoff sim signoff/romslicer.toml prbs flatness yield stress decision --corner slow_cold,tt,fast_hot --samples 0 --schematic` at f82a163), at the corner where the row is least met.
The rows decision_time, flow_setup and flow_hold come from later runs, named in notes (5) and (6).

| Row | Limit | slow_cold | tt | fast_hot | Schematic | View | Status |
|---|---|---|---|---|---|---|---|
| prbs_tt, bit errors in 127 bits at 250 Mbit/s | 0 |  | 0 |  | 0 (tt) | extracted | met |
| prbs, the same at every corner | 0 | 0 | 0 | 0 | 0 (slow_cold) | extracted | met |
| power, mW | 16 or less |  | 6.27 |  | 6.27 (tt) | extracted | met |
| preamp_cm, highest preamp input common mode, V | 1.2 or less | 0.329 | 0.289 | 0.253 | 0.332 (slow_cold) | extracted | met |
| flatness, ripple of the squarer DC output from 6 to 8.5 GHz, dB | 3 or less | 1.12 | 1.18 | 1.29 | 0.61 (slow_cold) | extracted | met |
| offset_sigma, comparator offset, mV sigma (1) | 8 or less | 1.95 |  |  |  | extracted | met |
| yield, share of 40 samples decoding 16 bits of their worst levels (1) | 0.95 or more | 1.000 |  |  |  | extracted | met |
| decision_time, ns at 1 mV overdrive (5) | 1.5 or less | 1.091 |  |  | 0.712 (slow_cold) | extracted | met |
| model_agreement, sensitivity of the model against the transistors, % (3) | 15 or less |  | 0.00 |  |  | model against both blocks extracted | met |
| noise (stretch), comparator noise, mV rms, estimate from .noise | 1 or less | 0.223 | 0.266 | 0.386 |  | preamp and latch schematics | met |
| prbs400 (stretch), bit errors at 400 Mbit/s | 0 |  | 0 |  |  | extracted | met |
| startup, errors after the search with margin 1: quiet reads and 16 bits at 40 mV | 0 | 0 | 0 | 0 |  | extracted | met |
| startup_low, the same with 16 bits at 20 mV | 0 | 0 | 0 | 0 |  | extracted | met |
| search_bench, failed checks of the logic around the model | 0 |  | 0 |  |  | logic and model | met |
| search_reset, unknown outputs after reset | 0 |  | 0 |  |  | logic | met |
| flow_violations, after the kit's OpenROAD flow | 0 |  | 0 |  |  | routed logic | met |
| flow_setup, setup slack, ns (6) | 0 or more |  | 0.056 |  |  | routed logic | met |
| flow_hold, hold slack, ns (6) | 0 or more |  | 0.058 |  |  | routed logic | met |
| preamp_cm_low, least preamp input common mode, V | 0.20 or more | 0.319 | 0.276 | 0.238 | 0.229 (fast_hot) | extracted | met |
| npn_vce, highest npn13G2 VCE with an overdriven burst, V | 1.4 or less | 1.286 | 1.216 | 1.280 | 1.313 (slow_cold) | extracted | met |
| thin_oxide, highest thin-oxide MOS voltage with an overdriven burst, V (2) | 1.32 or less | 1.164 | 1.278 | 1.387 | 1.360 (fast_hot) | extracted | open, missed at fast_hot (2) |
| frontend_offset, squarer and level-shift offset, mV sigma (1) | 13 or less | 12.00 |  |  |  | extracted | met |
| frontend_drift, quiet level from -20 to 85 C, mV sigma of 40 samples | 1.5 or less |  | 1.16 |  |  | extracted | met |
| frontend_noise, squarer and level-shift noise, mV rms, estimate | 1 or less | 0.380 | 0.419 | 0.426 |  | extracted front end, preamp schematic | met |
| one_margin, least one level less the trip point, mV | 30 or more | 118.4 | 78.6 | 37.4 | 54.9 (fast_hot) | extracted | met |
| zero_margin, trip point less the highest zero level, mV | 30 or more | 34.8 | 36.2 | 39.8 | 34.7 (slow_cold) | extracted | met |
| shift_tail, level shift's tail 4 ns after a 256 ns step, mV | 1 or less | 0.025 | 0.080 | 0.041 | 0.078 (tt) | extracted | met |
| stretch, errors of 64 ones at 400 mV after the search | 0 | 0 |  |  |  | extracted | met |
| stretch_low, errors of 16 weak bits right after them | 0 | 0 |  |  |  | extracted | met |
| stretch_zero, zero level one bit after the stretch against quiet, mV | 2 or less | 0.466 |  |  |  | extracted | met |
| drift, least trip-to-zero distance after drift with margin 2, mV (4) | 3 or more | 7.47 | 10.78 | 8.53 |  | extracted | met |

Drawing and extracting the blocks moved most the rows that the envelope and the latch speed set: the one margin at fast_hot fell from 54.9 to 37.4 mV, the ripple across the band rose from 0.61 to 1.29 dB, the decision time at slow_cold rose from 0.71 to 1.09 ns, and the highest thin-oxide voltage at fast_hot from 1.360 to 1.388 V. The preamp common mode, the power and the npn VCE moved by a few percent or less.

(1) From 40 mismatch samples at slow_cold. The offset is the trip point at code 0, found by bisection in each run.

(2) Open and listed in signoff/pending. At fast_hot vdd is itself 1.32 V, so a node that passes either rail by any amount breaks the limit, and every CMOS edge of useful speed does by a few tens of millivolts. Each attempt that did not close the row is recorded in doc/attempts, and doc/failures.rst describes them under Rail excursions at fast_hot and Inverter input beside its output.

(3) Judged at tt, and run at every corner by `make ber`.

(4) Parts of the fedrift samples at every process, searched at one end of the temperature and supply ranges and judged at the other (section Start-up search below).

(5) The slower of q rising after zeros and q falling after ones, each timed 1 mV beyond the trip point of its own sense after two decisions 1 mV on the other side. q falling sets the figure at every corner of the extracted core (1.091, 0.637 and 0.462 ns against 0.965, 0.559 and 0.404 ns for q rising at slow_cold, tt and fast_hot). On the schematic the two senses lie within 2 ps of each other. From the decision bench at 953fd1a (`signoff sim signoff/romslicer.toml decision --corner slow_cold,tt,fast_hot --samples 0`, and with `--schematic` for the schematic column).

(6) From `make flow` at e379598, with q arriving 0.25 to 1.10 ns after the clock edge (doc/search_logic.md).

![Squarer DC output against carrier frequency](doc/flatness.png)

The plot is made by `python3 -m measure.plots build/signoff/romslicer/spec doc` from the flatness runs of the same CI run.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, the kit's OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending, which `.ci/run` prints.

| Command | What it does |
|---|---|
| `make` | runs the prbs bench at typical and prints the decoded bits and the errors |
| `make check` | the tests, the model check, the search logic for co-simulation, both layouts with their latch-up distance, then `signoff run` on every configuration in signoff/ (the test command of CI) |
| `make layout`, `make layout-plot` | draws both blocks into build/layout, and plots them into doc/ |
| `make latchup` | draws both blocks and finds every part of N+ Activ in the substrate farther than 20 um from a substrate tie (measure/latchup.py); any such part fails |
| `make model-test`, `make search`, `make cosim` | the model's own check, the search bench with its reset test, and the search logic compiled for the startup deck |
| `make flow`, `make flow-plot` | the search logic through the kit's stock OpenROAD flow, and its plot |
| `make ber` | the sensitivity, noise and fenoise benches at every corner, then the model's bit-error ratio at code 7 |
| `make search-sweeps` | the search across the input range at every corner: least burst at margins 1 and 2, large bursts, strong then weak bursts, the search after strong traffic, margin 0, and the model's bit-error ratio with the search (needs `make ber`) |
| `make drift` | the drift bench on 40 mismatch samples at every process, margins 1 and 2 |
| `make sweeps`, `make crossings` | the 40-sample yield at fast_hot, and the corner crossings |
| `make datasheet`, `make search-plot` | the runs and plots behind the datasheet (needs `make ber` and `make search-sweeps`) |

The targets marked in the Makefile as outside CI write their records into doc/sweeps.rst and doc/crossings.rst.
`.ci/run` installs make, patch, iverilog and time from Debian and numpy, scipy, pytest, matplotlib and klayout from PyPI, runs `make check`, prints its wall time and CPU minutes (user and system time of every run), prints signoff/pending and fails on SIGNOFF FAIL.
The corners and limits are in signoff/romslicer.limits.toml, a copy of the locked file. The project's own rows are in signoff/romslicer.toml, signoff/comparator.toml and signoff/frontend.toml.

## Threshold code

With search low the code is 7, held at every corner in benches/code.inc.
It has the largest least margin of all codes over the three corners, from nominal runs of the yield bench on both blocks extracted (`signoff sim signoff/romslicer.toml yield --corner slow_cold,tt,fast_hot --samples 0`, with the code changed in benches/code.inc, at 947c857).

| Code | Trip point, mV (slow_cold, tt, fast_hot) | One margin, mV | Zero margin, mV | Least margin, mV |
|---|---|---|---|---|
| 6 | 29.6, 30.9, 33.7 | 123.3, 83.6, 43.2 | 29.9, 31.2, 33.9 | 29.9, zero at slow_cold |
| 7 | 34.5, 35.9, 39.5 | 118.4, 78.6, 37.4 | 34.8, 36.2, 39.8 | 34.8, zero at slow_cold |
| 8 | 39.5, 42.2, 45.1 | 113.4, 72.3, 31.8 | 39.7, 42.5, 45.3 | 31.8, one at fast_hot |
| 9 | 44.4, 46.8, 51.0 | 108.5, 67.7, 25.9 | 44.7, 47.1, 51.2 | 25.9, one at fast_hot |

The drawn blocks pass 15 to 18% less envelope than their schematics without wire loads, which moved the best code from 8 to 7 (doc/failures.rst, One margin with the drawn front end).
The datasheet gives every code (section Threshold code).

## Start-up search

With search high the logic measures each part's zero level on a quiet input and applies a trip point a pin-set margin of codes above it, with a six-code pedestal in the preamp that lowers the scale while it runs (datasheet, section Start-up threshold search).
The startup bench runs the whole chain on transistors with rtl/threshold_search.sv co-simulated in Icarus Verilog through XSPICE d_cosim, and every q read with ready high counts: the quiet zeros and 16 bits at 40 mV (row startup) and 16 bits at 20 mV (row startup_low), at margin 1.

The operating margin is 2 codes.
A part keeps the code that it finds at start-up while temperature and supplies move, so its trip point must stay clear of its own zero level when they do.
The drift bench searches a part at one end of the ranges (-20 C with vdd 1.08 V and vcc 2.6 V, or 85 C with vdd 1.32 V and vcc 2.8 V) and bisects the trip point of the found code at the other, both ways.
Over 40 mismatch samples at each process (`make drift`), margin 1 leaves 2.61 mV for one part of 120, under the 3 mV (5 to 7 sigma of the comparator and front-end noise estimate) that a distance needs, and margin 2 leaves at least 7.47 mV. The row drift holds margin 2 at 3 mV or more in CI, on four parts at each process.
Margin 1 holds at a fixed temperature and supply and gives the least burst of all.

| Least burst that decodes 16 bits, mV at the pins | slow_cold | tt | fast_hot |
|---|---|---|---|
| search, margin 2 (searchsens2) | 14 | 16 | 20.4 |
| search, margin 1 (searchsens) | 11 | 13 | 16.5 |
| code 7, no search (sensitivity) | 20.0 | 24.2 | 31.0 |

Each figure is bisected to 1 mV or finer on the whole chain with the logic, and the next amplitude below it fails (`make search-sweeps` and `make ber`).
The search works across the input range on transistors: after the search with margin 1, bursts of 85, 160 and 400 mV decode at every corner, 64 bits at 400 mV followed by 16 bits at the least burst plus 2 mV decode without error and move the zero level one bit after the stretch by 0.47 mV or less (rows stretch, stretch_low and stretch_zero at slow_cold, every corner in `make search-sweeps`), and a search released right after a strong stretch finds the same code as a quiet one.
The level shift has one gain from dc to beyond 100 MHz (its gain at 100 MHz within 0.62% of its gain at 1 MHz at every corner, and its own tail 4 ns after a 256 ns step at most 0.08 mV under the row shift_tail), which keeps a dense stretch of strong bursts from moving the zero level.
doc/sweeps.rst holds the records: the least bursts, the large bursts, the strong stretch, the search after traffic, margin 0, the drift over 40 samples at every process, and the model's bit-error ratio with the search.
The search logic, its bench and its flow are described in doc/search_logic.md.

## Blocks

| Block | File | Contents |
|---|---|---|
| squarer | cells/squarer.sp | 3 pF input coupling and bias, matching delay, input followers, Gilbert cell with sixteen npn13G2 instances per quad transistor, 1 mA tail, 1.03 kohm loads with 200 fF |
| levelshift | cells/levelshift.sp | input followers on PMOS-diode collectors, unbypassed drop resistors into a middle node with thick-oxide sinks, output followers on vdd with their sinks, and the replica that sets every current and ends in an NMOS diode |
| bias | cells/bias.sp | reference diode for nbh, 25 uA sink for the preamp |
| frontend | cells/frontend.sp | squarer, level shift and bias, drawn as one block |
| preamp | cells/preamp.sp | degenerated PMOS pair, resistive loads, binary threshold current into outn and a six-unit pedestal current into outp, each with a matching dummy on the other load |
| strongarm | cells/strongarm.sp | PMOS-input StrongARM latch and its clock buffer |
| srlatch | cells/srlatch.sp | cross-coupled keepers set through two inverter stages, every source on a rail |
| comparator | cells/comparator.sp | preamp, strongarm and srlatch, drawn as one core |
| romslicer | cells/romslicer.sp | frontend and comparator with the estimated wires between them and to the pads |
| threshold_search | rtl/threshold_search.sv | start-up search logic in kit standard cells, which drives the code and pedestal pins |

Each current that is copied from ibias in the vcc domain flows in an sg13_hv_nmos of 1 um length on the bias line nbh, 50 uA per 20 um of width.
The level shift has no loop. Its replica copies the squarer load and one side at a quarter of its current and ends in an lv NMOS diode, so the preamp inputs sit at that diode's VGS (0.32, 0.28 and 0.24 V at slow_cold, tt and fast_hot).
The drop between the two followers is a plain resistor with no capacitor across it, so the shift has one gain from dc up, and its sink is a thick-oxide NMOS of 2 um length over a degeneration resistor, because the middle node reaches 1.6 V with an overdriven input.
The output followers' collectors sit on vdd, so that their VCE never exceeds vdd.

## Layout

`make layout` draws both blocks with short KLayout scripts (layout/frontend.py, layout/comparator.py, sharing layout/sheet.py), which read every device size from the netlists and place the PDK's PCells and the kit's fixed npn13G2 cell.
The drawings are written to build/layout and never committed; `make layout-plot` plots them.

![Drawn front end](doc/frontend_layout.png)

![Drawn comparator core](doc/comparator_layout.png)

| Check or row | Front end (signoff/frontend.toml) | Comparator core (signoff/comparator.toml) |
|---|---|---|
| DRC, the PDK's KLayout deck | 0 violations | 0 violations |
| latch-up distance, every part of N+ Activ in the substrate within 20 um of a substrate tie (`make latchup`) | 0 parts beyond | 0 parts beyond |
| LVS | match, 164 devices and 9 ports | match, 57 devices and 13 ports |
| wiring capacitance of the extraction | 1212.8 fF | 292.1 fF |
| area | 37902 um2 | 4709 um2 (69.7 by 67.6 um) |
| own rows | path_skew 2.72, 1.36 and 0.24 ps at slow_cold, tt and fast_hot (4.9 or less); frontend_flatness 1.12, 1.18 and 1.29 dB and frontend_shift_tail 0.038, 0.084 and 0.042 mV, the flatness and shift_tail rows on the front end alone | decision_time 1.091, 0.637 and 0.462 ns (1.5 or less), set by q falling |
| planted faults | quad_row_base (a quad row on the wrong base net), caught by LVS; delay_resistor_length (the matching-delay resistors ten times too long), caught by path_skew at 24.6 ps | latch_inputs_open (a via left out between the preamp and the StrongARM), caught by LVS |

The figures are from the same CI run, SIGNOFF PASS for both, except decision_time, which is from the decision bench at 953fd1a (note (5) of Results).
The front end of that run had one substrate tie beside each drop sink, and the front end of 535ef74 has a second one under the sink's degeneration resistor, which the latch-up row needs. At 535ef74 the front end's DRC, LVS, wiring capacitance and area and its three own rows at every corner are the same as in the table (`signoff run signoff/frontend.toml`, SIGNOFF PASS, in a run of `.ci/run` on a clean clone of 535ef74 held to two cores, stopped after that configuration), and the latch-up row is from `make latchup` in that run.
In the front end the 64 quad cells form eight rows of eight in common centroid with the bottom pair's checkerboard in the middle, and the two input paths and the two halves of the level shift are mirror images about the vertical axis, each coupling and drop element on its own side. The array has no dummy cells at its edges, and its two outer rows hold the same quad transistor.
The path skew is the lag of the quad's differential base signal behind the bottom pair's at 6 and 8.5 GHz (benches/skew.sp), held at 4.9 ps (15 degrees at 8.5 GHz).
Extraction is capacitance only, so the resistance of the quad base wiring is estimated from the drawn first metal: 3.7 ohm against the 40 ohm matching resistor, which adds about 0.8 ps of lag at slow_cold, still within the limit.
The datasheet gives the layout of each block (section Layout).

## Benches

| Bench | Deck | Figures | CPU minutes a run |
|---|---|---|---|
| prbs | benches/prbs.sp | whole chain, PRBS7 with 127 checked bits at 250 Mbit/s: bit_errors, power_mw, preamp_cm_v, preamp_cm_min_v | 33.1 for 3 runs |
| prbs400 | benches/prbs400.sp | the same at 400 Mbit/s with 1.25 ns bursts (typical) | 7.7 |
| flatness | benches/flatness.sp | whole chain with the clock low, 40 mV at the pins from 6 to 8.5 GHz: ripple_db, one_mv, shift_gain; the level shift's gain at 1 and 100 MHz and its tail 4 ns after a 256 ns step of the squarer outputs: shift_tail_abs_mv | 10.9 for 3 runs, and 6.0 in signoff/frontend.toml |
| offset | benches/offset.sp | comparator trip point at code 0 by bisection: offset_mv | 6.9 for 40 runs |
| yield | measure/yieldbench.py with benches/yield_frontend.cir and benches/yield_levels.cir | front end of one sample with the bursts 11010 at 40 mV, then 16 bits of its worst levels into its comparator, and in a nominal run the trip point by bisection: decoded, one_margin_mv, zero_margin_mv | 30.8 for 40 samples and 3 nominal runs |
| decision | benches/decision.sp | trip points after zeros and after ones, then each sense 1 mV beyond its own trip point after two decisions on the other side: tdec_rise_ns, tdec_fall_ns, and tdec_ns, the slower | 1.2, and 3.6 for 3 runs in signoff/comparator.toml |
| stress | benches/stress.sp | whole chain with one burst ten times overdriven, devices of the IP only: vce_max_v, vmos_max_v | 2.0 for 3 runs |
| noise, fenoise | benches/noise.sp, benches/fenoise.sp | comparator and front-end noise at the preamp input, estimates from .noise: vn_mv | 0.3 for 6 runs |
| feoffset | benches/feoffset.sp | squarer and level-shift offset at the preamp input with no input: offset_mv | 1.3 for 40 runs |
| fedrift | measure/drift.py quiet with benches/drift_frontend.cir | the same quiet level of one sample at both ends of the temperature and supply ranges: drift_mv | 2.5 for 40 runs |
| sensitivity | measure/sensitivity.py with benches/sensitivity_*.cir and the decision deck | block runs that give the model its parameters, then the least amplitude that decodes 16 bits on the model and on the whole chain: transistor_mv, model_mv, error_pct | 15.3 |
| startup | benches/startup.sp | whole chain with the search logic co-simulated, margin 1: the search on a quiet input, then 16 bits at 40 mV and 16 at 20 mV: bit_errors, low_bit_errors, code, ready_edge, zero_mv | 16.3 for 3 runs |
| stretch | benches/stretch.sp | the same search, then 64 ones at 400 mV and 16 bits at the corner's least burst plus 2 mV: bit_errors, low_bit_errors, zero_shift_abs_mv | 20.3 (slow_cold) |
| drift | measure/drift.py with benches/drift_frontend.cir, drift_search.cir and drift_trip.cir | parts searched at one end of the ranges and judged at the other: distance_margin2_mv | 12.6 for 3 runs of 4 parts |
| search, flow | measure/searchbench.py, flow/run.sh | the search logic around the model in Icarus, and through the kit's OpenROAD flow: failures, unknown_outputs, violations, slacks | 0.3 and 1.7 |
| skew (signoff/frontend.toml) | benches/skew.sp | front end alone, 50 ohm a side: skew_ps at 6 and 8.5 GHz | 0.1 for 3 runs |
| searchsens, searchsens2, largebursts, traffic, driftchain, codes | sweeps/romslicer.toml, datasheet/romslicer.toml | outside CI: least burst after the search at margins 1 and 2, large bursts, the search after strong traffic, drift on the whole chain, trip point at every code | see doc/sweeps.rst |

Each whole-chain deck sets its burst to 40 mV at the pins by an AC run of the same circuit before the transient, and prints the pin amplitude it applied.
The PWL envelopes in benches/stimulus are generated by `python3 -m measure.stimulus`, and the measurements are in the `measure` package, with tests in tests/.
The minutes are read from the file times of each run folder of the CI run above, which ran two runs at a time on two cores, so they stand for CPU minutes. The decision bench's are from the run of `.ci/run` on a clean clone of e66479e held to two cores, because the bench now bisects and times both senses (0.5, and 2.1 for 3 runs, before). That run took 97.9 minutes of wall time and 181.7 CPU minutes, and gave every figure of the Results table as it stands. In the CI run, with the planted faults (11.7 for drop_bypass, 4.5 for squarer_load_capacitor, 0.2 for the rest), the runs added up to 187 minutes of run slots, against the 182.2 CPU minutes that `.ci/run` counted for all of its work, because a run on a shared core also waits.
On two cores `.ci/run` took 98.5 minutes and 182.2 CPU minutes, within CI's 120 minutes and 200 CPU minutes.
A later run of `.ci/run` on a clean clone of 89da726 held to two cores, with the same benches and every figure of the Results table the same, took 118.1 minutes and counted 215.3 CPU minutes, over the 200 CPU minutes. Its runs took 7 to 52% longer than the minutes above (prbs400 11.7 minutes against 7.7), except flatness and decision, while one prbs400 run alone on an idle core of the same machine afterwards took 6.8 CPU minutes, and the same fixed loop took from 6.9 to 8.9 s on four of its cores at once, so the machine's speed varied during that run.
On all eight cores of this machine, on a clean clone of bbcb676 with every figure the same, it took 48.0 minutes and counted 204.5 CPU minutes, so it misses both the 30 minutes and the 200 CPU minutes aimed at for eight cores. With every core busy the same work counts about 12% more CPU time than on two. signoff starts the runs in the order of the rows, the locked ones first, so the stretch run at slow_cold (20 CPU minutes) starts about 21 minutes in and ends last, and the three configurations run one after another.

The planted faults are patches that signoff applies to a copy (tests/faults): the two layout faults and the via above, drop_bypass (speed-up capacitors drawn across the level shift's drop resistors, caught by shift_tail at 8.8 mV), search_read_skew (the search logic counting q one edge early, caught by the search bench), and squarer_load_capacitor (the squarer load capacitors at three times their area), which no row catches since code 7 became the product's code. That last one is listed in signoff/pending as a miss with its figures.

## Model

model/ holds a real-number model of the chain in SystemVerilog for Icarus Verilog, with the ports of the analog chain and the envelope as a real input. The sensitivity bench gives it its parameters from block runs at each corner, and `make ber` uses it for the bit-error ratio. doc/model.md describes its equations, its parameters and its bench.

## Design records

doc/failures.rst keeps each design failure with its cause and fix, doc/design_review.rst the reviews of the plan and of each release with the runs that cover them, doc/attempts the recorded attempts at an unmet row, doc/sweeps.rst and doc/crossings.rst the records of the runs outside CI.
