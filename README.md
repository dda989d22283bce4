# romslicer

romslicer is the energy-detection back end of an impulse-radio UWB receiver, designed on IHP SG13G2.
It takes differential 6 to 8.5 GHz pulse bursts from the LNA and delivers on-off-keyed bits at 250 Mbit/s from 40 mV peak bursts.
A Gilbert-cell squarer on npn13G2 forms the burst energy, with matched delays in its two input paths so that it squares rather than mixes.
An RC pole in its loads keeps the envelope, and an emitter-follower level shift hands it down to a 1.2 V clocked comparator: a degenerated PMOS preamp with a 4-bit threshold current, a StrongARM latch and an SR latch.
A bit is decided at each rising clock edge, which the system places at the end of each burst.

```
              vcc 2.7 V                                                 |  vdd 1.2 V
inp ──Cc──┬── Rd (matching delay) ──► quad ──┐                          |
inn ──Cc──┤                                  ├─► RL‖CL ─► EF ─ Rsh ─────┼─► preamp ─► StrongARM ─► SR latch ─► q, qb
          └── EF ─ Rdrop ─────────► bottom pair   (500 MHz)   level shift|   code[3:0]    clk
                                     1 mA tail                          |
ibias ─► bias: nbh for every vcc sink, 25 uA to the preamp reference
```

## Results

All figures come from the transistor schematics in ngspice 45, with kit resistors and capacitors, junction areas and estimated wire loads.
None is from an extracted layout or from a model yet, except those of the comparator core under Comparator layout.

The table gives each row of the specification and of the project at the three corners: slow_cold (ss, vdd 1.08 V, vcc 2.6 V, -20 C, worst-case passives), tt (1.2 V, 2.7 V, 27 C) and fast_hot (ff, 1.32 V, 2.8 V, 85 C, best-case passives).
Unless the row says otherwise, the figures are from `signoff run signoff/romslicer.toml` (SIGNOFF OPEN; the whole of `.ci/run` took 22 to 25 minutes on 8 cores on a clean clone).

| Row | Limit | slow_cold | tt | fast_hot | Status |
|---|---|---|---|---|---|
| prbs_tt, bit errors in 127 bits at 250 Mbit/s | 0 | | 0 | | met |
| prbs, the same at every corner | 0 | 0 | 0 | 0 | met |
| power, mW | 16 or less | | 5.91 | | met |
| preamp_cm, highest preamp input common mode, V | 1.2 or less | 0.315 | 0.325 | 0.346 | met |
| flatness, ripple of the squarer DC output from 6 to 8.5 GHz, dB | 3 or less | 0.57 | 0.55 | 0.55 | met |
| offset_sigma, comparator offset, mV (40 samples) | 8 or less | 1.91 | | | open, schematic only (1) |
| yield, share of 40 samples decoding 16 bits of worst levels | 0.95 or more | 1.00 | | | open, schematic only (1) |
| decision_time, ns at 1 mV overdrive | 1.5 or less | 0.81 | | | open, schematic only (1) |
| model_agreement, % | 15 or less | | | | open, no model yet |
| noise (stretch), mV rms, estimate from .noise | 1 or less | 0.25 | 0.29 | 0.38 | met |
| prbs400 (stretch), bit errors at 400 Mbit/s | 0 | | 0 | | met |
| preamp_cm_low, least preamp input common mode, V | 0.20 or more | 0.310 | 0.319 | 0.338 | met |
| npn_vce, highest npn13G2 VCE with an overdriven burst, V | 1.4 or less | 1.28 | 1.20 | 1.15 | met |
| thin_oxide, highest thin-oxide MOS voltage with an overdriven burst, V | 1.32 or less | 1.18 | 1.25 | 1.35 | missed (2) |
| frontend_offset, squarer and level-shift offset, mV (40 samples) | 13 or less | 9.2 | | | met |

(1) These rows are held to the extracted comparator core. The core is drawn (see Comparator layout), but the models configuration does not take its extracted netlist yet, so sign-off gives them no value. The figures shown are the schematic's, from `signoff sim signoff/romslicer.toml offset decision yield --corner slow_cold` run after the comparator changes. In the yield run the least margin between a level and the trip point was 25.0 mV, the lowest one 93.6 mV and the highest zero 16.8 mV at the preamp input.

(2) From `signoff sim signoff/romslicer.toml stress --corner CORNER`, run after the comparator changes described under Rail excursions at fast_hot in the design failures. At fast_hot vdd is itself 1.32 V, so any excursion beyond the rails breaks the limit, and every CMOS edge of useful speed passes the rails by a few tens of millivolts. The worst device is the testbench load on qb (1.3523 V), and within the comparator the SR latch keepers see 1.3516 V.

The flatness runs of the same sign-off run give the one level at the squarer output at 7.25 GHz and the level-shift gain: 122.6 mV and 0.93 at slow_cold, 92.7 mV and 0.92 at typical, 66.3 mV and 0.82 at fast_hot. At typical the comparator trips at 42.4 mV with code 8 and decides in 0.47 ns at 1 mV of overdrive (`signoff sim signoff/romslicer.toml decision --corner tt`).

![Squarer DC output against carrier frequency](doc/flatness.png)

The plot is made by `python3 -m measure.plots build/signoff/romslicer/spec doc` from the flatness runs of that sign-off run.

The threshold code is 8 (code3 high), which puts the trip point at 42.4 mV at the preamp input at typical.
The plan's threshold window at typical, taken from the comparator offset budget and the one level at the clock edge at fast_hot, is 25 to 52 mV, and code 8 lies within it.
The trip point was read from `signoff sim signoff/romslicer.toml decision --corner tt` (trip_mv = 42.429), and the code is held at every corner in `benches/code.inc`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | vcc | burst input, AC-coupled on chip |
| clk | input | vdd | decision clock, 50% duty, rising at the end of each burst |
| code3 to code0 | input | vdd | static threshold code, code3 is the MSB |
| ibias | input | | 100 uA sourced into the pin |
| q, qb | output | vdd | decided bit and its complement, held until the next decision |
| vcc | supply | | 2.7 V (2.6 to 2.8 V) |
| vdd | supply | | 1.2 V (1.08 to 1.32 V) |
| gnd | ground | | common to both domains |

A one is a 2 ns burst of a 7.25 GHz carrier at 40 mV peak differential at the pins, driven through 50 ohm on each side, and drives q high.

## Blocks

| Block | File | Contents |
|---|---|---|
| squarer | cells/squarer.sp | input coupling and bias, matching delay, input followers, Gilbert cell with sixteen npn13G2 instances per quad transistor, 1 mA tail, RC loads |
| levelshift | cells/levelshift.sp | followers with collector resistors, bypassed series resistors, self-cascode sinks, and the replica that sets their current |
| bias | cells/bias.sp | reference diode for nbh, 25 uA sink for the preamp |
| preamp | cells/preamp.sp | degenerated PMOS pair, resistive loads, binary threshold current with a matching dummy array |
| strongarm | cells/strongarm.sp | PMOS-input StrongARM latch and its clock buffer |
| srlatch | cells/srlatch.sp | cross-coupled keepers set through two inverter stages, every source on a rail |
| comparator | cells/comparator.sp | preamp, strongarm and srlatch |
| romslicer | cells/romslicer.sp | wiring of the blocks |

Each current that is copied from ibias in the vcc domain flows in an sg13_hv_nmos of 1 um length on the bias line nbh, 50 uA per 20 um of width.
The level-shift sinks are lv NMOS self-cascodes, whose current comes from the replica. The replica senses its current with an sg13_hv_pmos mirror, which the plan did not list for that block, because a diode-connected NMOS at the bottom of the replica divider would have added a VGS term to the common mode.

## Comparator layout

The comparator core is drawn by layout/comparator.py, which places the PDK's PCells (library SG13_dev) and draws every wire explicitly.
`make layout` writes build/layout/comparator.gds and the plot below, and `signoff run signoff/comparator.toml` checks the layout and simulates its extracted netlist.

![Drawn comparator core](doc/comparator_layout.png)

The preamp, the StrongARM latch and the SR latch are stacked on one vertical axis, and each is drawn as two mirror images about that axis.
The left half carries the inp side (preamp outp, StrongARM outn, SR reset half), so that the two signal paths see matched wiring.

- Preamp: the input pair is split into quarters in the order A B B A with a dummy at each end, in an n-well of its own tied to the tail. The reference, tail and threshold sources are units of 4 um by 0.5 um. The tail halves lie on either side of the reference, and the four threshold sources and their switched-off copies form one row, the copies on the left, with each NMOS switch under its source. The pair drains reach tracks that run over the pair, so that both outputs cross the same strips. Each load is two 18 um pieces of rppd in series, and the kickback filters sit over the loads.
- StrongARM: the input pair and both cross-coupled pairs are single fingers in the order A B B A on the axis. A device with an odd number of fingers is drawn with twice as many at half the width, because an odd count has no common centroid. The clockb track runs between the two gate tracks of the latch, to keep the outputs apart.
- SR latch: one row, NMOS devices at the axis and PMOS devices outside, with the set half on the right. q and qb share one track, each in its own half.

Every n-well has its own ties and the substrate is tied along the ground tracks, so the core needs no taps from outside.
The pins are labelled in the top cell:

| Pin | Layer |
|---|---|
| inp, inn, clk, code3 to code0, ipre | Metal2 |
| q, qb | Metal3 |
| vdd, gnd | Metal2 |

The figures below are from `signoff run signoff/comparator.toml -j 2` on the drawn core (SIGNOFF PASS). The decision times and trip points are from the decision bench on the extracted netlist, and the schematic figures beside them from `signoff sim signoff/comparator.toml decision --schematic`, which simulates the same netlists without wire loads.

| Check or row | Result |
|---|---|
| DRC, the PDK's KLayout deck | 0 violations |
| LVS | match, 53 devices and 12 ports |
| wiring capacitance of the extraction (comparator.wiring_fF) | 269.5 fF |
| area (comparator.area_um2), 61.6 by 67.6 um | 4164 um2 |
| planted fault latch_inputs_open | caught by lvs |

| Corner | decision_time, extracted, ns | schematic, ns | trip point, extracted, mV | schematic, mV |
|---|---|---|---|---|
| slow_cold | 0.966 | 0.669 | 39.8 | 40.0 |
| tt | 0.580 | 0.393 | 41.9 | 42.4 |
| fast_hot | 0.418 | 0.303 | 45.1 | 44.8 |

The decision time is held to the specification's 1.5 ns at every corner in signoff/comparator.toml.
The extraction gives 9.2 fF of wiring on the StrongARM outp and 9.9 fF on its outn, 22.6 and 23.0 fF on the preamp outp and outn, and 7.8 and 8.1 fF on q and qb.
The rows offset_sigma, yield and decision_time of signoff/romslicer.toml still simulate the schematic, because that configuration does not take the drawn core yet.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| prbs | benches/prbs.sp | whole chain, PRBS7 with 127 checked bits at 250 Mbit/s: bit_errors, power_mw, preamp_cm_v, preamp_cm_min_v, pin_mv |
| prbs400 | benches/prbs400.sp | the same at 400 Mbit/s with 1.25 ns bursts |
| flatness | benches/flatness.sp | squarer loaded by the level shift, 40 mV at the pins from 6 to 8.5 GHz: ripple_db (by the post step), one_mv, shift_gain |
| offset | benches/offset.sp | comparator trip point by bisection at the chosen code: trip_mv, offset_mv |
| yield | benches/yield.sp | worst one and zero levels of the front end in the same mismatch sample, then 16 bits of them into the comparator: decoded, margin_mv |
| decision | benches/decision.sp | trip point, then 1 mV of overdrive after an opposite decision: tdec_ns |
| noise | benches/noise.sp | input-referred comparator noise, an estimate from .noise: vn_mv |
| stress | benches/stress.sp | whole chain with one burst ten times overdriven: vce_max_v, vmos_max_v |
| feoffset | benches/feoffset.sp | squarer and level-shift offset at the preamp input with no input: offset_mv |

The bursts are set to 40 mV at the pins by an AC run of the same circuit before each transient, and each bench prints the pin amplitude it applied.
The PWL envelopes in benches/stimulus are generated by `python3 -m measure.stimulus`.
The measurements (PRBS7, bit checking, decision time, ripple, device stress) are in the `measure` package, with tests in tests/.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the prbs bench at typical and prints the decoded bits and the errors |
| `make layout` | draws the comparator core into build/layout/comparator.gds and plots it into doc/comparator_layout.png |
| `make check` | runs the tests, draws the comparator core, then runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages (numpy, scipy, pytest and matplotlib from PyPI), runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL.
The corners and limits are in signoff/romslicer.limits.toml, a copy of the locked file, and the project's own rows are in signoff/romslicer.toml.
Design failures and their fixes are kept in doc/failures.rst, and the review of the plan in doc/design_review.rst.
