Sense amplifier testbench: tail latch in the open-loop operating point
======================================================================

The open-loop noise run of sa_loop holds az_n high, where the tail-off latch keeps either
state. ``signoff sim signoff/fagus.toml sa_loop --corner ss_cold`` found the operating point
with the tail off, so the preamplifier had no gain and the input-referred noise came out as
0.28 V. A .nodeset did not hold the latch. The bench now forces tail_en high through a 1 ohm
resistor in that run only (1 Tohm elsewhere), and a 1 Gohm noiseless resistor sets each floating
input, since 1 Tohm let the switch leakage pull the inputs 0.25 V away.
