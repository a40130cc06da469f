Sense amplifier: output latch loading the StrongARM
===================================================

The first cut drove the NAND output latch and the tail-off latch straight from the StrongARM
outputs. Without mismatch, ``signoff sim signoff/fagus.toml sa_offset --corner tt --samples 0``
printed offset_mv = 3.54 and raw_offset_mv = 3.24. The NAND input whose pull-down stack was
conducting (the side that held the last result) loaded its StrongARM output with an inverted
channel, while the other side saw a gate with a floating source, so the latch leaned towards its
previous decision.

Each StrongARM output now drives one identical inverter, and the latches load only those
inverters. With a NOR latch on them holding q and the tail state, the same run printed
offset_mv = 0.27 and raw_offset_mv = -0.04. q is now held by the NAND set-reset latch of the
plan, fed from a second identical inverter on each decision; the tail-off latch stays a NOR on
the first inverters.
