Write order with the sequencer's own output delays
==================================================

phase_timing used to switch every sequencer output of one edge at the same
moment. With each output's rise and fall delay from the routed sequencer at
ss_cold (a typed-out table, since removed), ``signoff sim signoff/fagus.toml
phase_timing --corner tt`` gave phase_order_write = -21.8 ps: precharge was
released 22 ps before the caps were isolated. The same run at ss_cold gave
+66.1 ps.

Cause
-----

iso leaves the sequencer 140 ps after pre_n at ss_cold (1.07 against 0.93
ns), because its register drives the 13.4 fF of the isolation driver and the
four select gates, against 2.9 fF on pre_n. The phase drivers release
precharge 118 ps after isolating the caps at tt (0.306 against 0.188 ns), so
the ss_cold spread outweighs them there. The tt run of seq_power gives iso
and pre_n 0.625 and 0.546 ns, a spread of 79 ps, which would leave the order
at about +39 ps; the failing case mixes the slow corner's sequencer with the
typical drivers, as the co-simulation does at every corner.

Fix
---

The co-simulation went back to one delay for every output, 1.4 ns, which is
above the slowest output of the routed sequencer at every corner and
crossing that seq_power ran (1.247 ns at ss_cold), so every phase leaves no
earlier than the real sequencer would. The per-output table also stopped the
co-simulation of macro_pattern at sf_cold in the CI run of commit 2ec55c2
(note 'Co-simulation with per-output delays'). With the one delay,
``signoff sim signoff/fagus.toml phase_timing --corner tt,ff_hot`` gave
phase_order_write 118.6 and 78.7 ps. The spread of iso against pre_n stays a
margin that the phase drivers must keep, and a wrapper with each corner's own
delays would take it into account.
