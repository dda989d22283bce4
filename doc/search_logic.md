# Search logic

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
| q | arrives 0.25 to 1.10 ns after the clock edge, driven like an inv_1 | the SR latch's output stage; on the extracted core q rises 0.260 ns after the edge at fast_hot with an overdriven burst (stress bench) and falls 1.091 ns after it at slow_cold with 1 mV of overdrive (decision bench) |
| trim3 to trim0, pedestal | at the preamp 0.1 to 0.5 ns after the edge; 10, 7, 5.5, 5.5 and 8.5 fF | each loads its switch and the dummy switch (1.49 fF per um of width at 0.13 um), with 4 fF of wire |
| ready | within 2 ns of the edge; 10 fF | read by the system at the next edge |
| search, code3 to code0, rstn | one period, no hold check | static pins set before the release; rstn clears every flip-flop directly and the release is synchronised |

Port delays count from the mean arrival of the clock tree at the registers, which the comparator's clock is taken to share.

| Figure of the routed block (`make flow` at e379598) | slow | fast |
|---|---|---|
| setup slack, ns | 0.0555 | 0.3184 |
| hold slack, ns | 0.2829 | 0.0583 |

Router, antenna and placement violations are 0. The block holds 179 cells in 9435 um2 of core inside a die of 140 by 140 um, the least that the kit's power ring takes, and one flow run takes about 2.5 minutes on 2 cores.

![Routed search logic](doc/search_layout.png)

The plot is drawn from the flow's final GDS by `make flow-plot`.

