Co-simulation with per-output delays
====================================

The routed sequencer's outputs leave 0.90 to 1.25 ns after the clock at
ss_cold (seq_power), so the co-simulation wrapper was given each output's own
rise and fall delay from that run, in 100 ps steps, and the macro_pattern
stimulus a time point 5 ps before every change of a wrapper output, found by
replaying the stimulus through the wrapper in Icarus.

In the CI run of commit 2ec55c2 macro_pattern read every bit at tt, ss_cold,
ff_hot and fs_hot (access 3.80, 4.22, 3.64 and 4.07 ns), but at sf_cold the
phase drivers' supply stopped switching at 458 ns of the 2.17 us pattern,
the outputs never moved, and the bench printed 252 correct bits and no
access time. ngspice printed no time reversal. The wrapper's outputs had
stopped changing while the transient went on, which is how the co-simulation
fails when the analog side takes back a step that the Icarus side has
already passed. The same run also missed phase_order_write at tt, ff_hot and
fs_hot (down to -61.2 ps at ff_hot), because the table of the slow corner
was used with the phase drivers of the fast ones (note 'Write order with the
sequencer's own output delays').

Fix
---

The wrapper gives every output the 1.4 ns that it gave before, which is
above every output's delay in every seq_power run (1.247 ns at ss_cold, 0.72
ns at tt), and the stimulus keeps its one time point after every clock edge,
with which every corner had run in earlier CI runs. seq_power still prints
each output's rise and fall delay, and the project row sequencer_delay holds
the slowest under the 1.4 ns. The per-output table, its generator and the
replayed stimulus were removed.
