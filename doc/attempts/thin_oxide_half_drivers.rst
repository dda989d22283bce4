thin_oxide: half-width SR latch drivers
=======================================

Change: q and qb drivers of half the width, for slower q edges.

Run: `signoff sim signoff/romslicer.toml stress --corner fast_hot`, schematic.

Result: 1.3510 V at fast_hot for 58 ps more decision time, and the SR latch input inverters then set the figure at 31 mV past vdd. Not kept.
