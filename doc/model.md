# Real-number model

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
preamp_limit is an effective value, not the pair's own range, because the model's squarer overstates a 400 mV burst (762 against 540 mV at tt). In the sensitivity runs of `make ber` on both blocks extracted, the model's preamp input at the four quiet edges after 16 ones at 400 mV is within 0.011 mV of the transistors' at slow_cold and tt (0.877, 0.452, 0.278 and 0.170 mV at slow_cold) and within 0.013 mV at fast_hot, where the tail ends below zero. On the strong-then-weak run (the stretch bench: 64 ones at 400 mV after the search with margin 1, then the 16 level bits at the corner's least burst plus 2 mV, code 8 with the pedestal), the model's zero level at the first weak zero lies 0.470, 0.203 and 0.049 mV above its quiet level at slow_cold, tt and fast_hot, against 0.466, 0.205 and 0.064 mV on the transistors (record Strong stretch then weak bursts in doc/sweeps.rst), and both decode every weak bit. The model runs are `measure.model.run` with the parameters of `make ber` and the transistors' own weak amplitudes, with and without the stretch.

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

