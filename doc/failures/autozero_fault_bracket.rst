Auto-zero fault: switches closed through the read
=================================================

The first version of the planted auto-zero fault drove the two auto-zero switch gates from
az_b, the inverted auto-zero phase, in place of gate_az. The switches were then open while
auto-zero was closed and closed through the whole read. Applied to a scratch copy of the
project, ``signoff sim signoff/fagus.toml sa_offset --corner tt --samples 0`` ended with "a
measurement failed or a trim search did not bracket the flip", and the command exited with 1.
With the preamplifier held in unity feedback through the read, a split held on the coupling
caps decays in a few hundred picoseconds, so no split within the search's 40 mV decides the
latch. signoff counts a run that prints no figure as a crash and not as a catch.

The fault now drives the switch gates from the amplifier enable (sa_en), which auto-zero raises
at the start of its period. The switches are open for the whole auto-zero period, so no offset is
stored, and the amplifier still amplifies during the read, so the search finds the uncompensated
offset and the row fails on its figure.
