thin_oxide: narrow reset devices
================================

Change: StrongARM reset NMOS of 0.3 um in place of 0.5 um, for less gate charge coupled into the outputs.

Runs: `signoff sim signoff/romslicer.toml stress --corner fast_hot` and `decision --corner slow_cold`, schematic.

Result: 1.3604 V at fast_hot. The outputs were no longer fully reset, so the trip point at slow_cold moved from 40.1 to 41.8 mV. Not kept.
