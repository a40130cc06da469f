Write order with the sequencer's own output delays
==================================================

phase_timing used to switch every sequencer output of one edge at the same
moment. With each output's rise and fall delay from the routed sequencer at
ss_cold (benches/seq_delays.spice), ``signoff sim signoff/fagus.toml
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

Open
----

Either the wrapper takes each corner's own delays, or iso leaves the
sequencer no later than pre_n (a stronger driver on iso, or iso and pre_n
loads matched), or the precharge driver keeps a margin larger than the
sequencer's spread. None is done yet.
