thin_oxide: separate reset inverter
===================================

Change: a separate inverter from clk drives the StrongARM reset gates, so that the outputs are released more gently at the start of evaluation.

Run: `signoff sim signoff/romslicer.toml stress --corner fast_hot`, schematic.

Result: 1.3622 V against 1.3592 V without it, because the new gate node passed vdd by 39.7 mV itself. Not kept.
