thin_oxide: tail capacitor
==========================

Change: a 40 fF cmim from the StrongARM tail to vdd, to hold the tail when the clock edge kicks it.

Run: `signoff sim signoff/romslicer.toml stress --corner fast_hot`, schematic.

Result: 1.3586 V against 1.3592 V without it, because the clock buffer output still set the figure. Not kept.
