thin_oxide: SR latch track order
================================

Change: in the drawn core, the set and reset tracks no longer run beside sb and rb, their own inverter inputs, and their third-metal risers are 1.6 um apart in place of 0.8 um. The wiring between rb and reset fell from 4.26 to 0.70 fF.

Run: `signoff sim signoff/romslicer.toml stress --corner tt,fast_hot,slow_cold`, extracted core.

Result: 1.278, 1.387 and 1.164 V at tt, fast_hot and slow_cold, against 1.340, 1.407 and 1.275 V before. Kept. At fast_hot the figure is then set by the SR latch input PMOS, whose gate (a StrongARM output) dips below ground when the clock edge reaches the reset devices.
