Sense slice: parasitic imbalance of the StrongARM on the extracted slice
========================================================================

Once signoff/fagus.toml simulated the extracted slice, ``signoff sim
signoff/fagus.toml slice_read --corner tt --samples 0 -j 1`` printed
read_errors=1 (q never moved), while the schematic read both values. A probe
deck of that run showed that the StrongARM did not regenerate. s_a and s_b fell
together to about 0.9 V, both decision buffers fired, and the output latch saw
set and reset at once. Dropping the capacitors between sae and the StrongARM
nodes, or only the cross couplings between the sx and s nodes, restored both
reads.

The drawing explained it. The channel between the StrongARM's pmos and its
cross-coupled nmos held six met1 tracks, bottom up sa_en, sae, s_a, s_b, sx_a
and sx_b. sae, which spans the slice, lay beside s_a only. s_b lay between s_a
and sx_a, and each track ran only as far as its own pins, so sx_a ran longer
than sx_b and beside s_b. The preamplifier's input risers ran 0.39 um from the
output risers over about 10 um, up to the auto-zero switches.

Wiring capacitance from the extraction, summed per net and per pair, in fF
(before: commit 290436f; after: commit d7464c1):

============================  ================================================
pair                          before  after
============================  ================================================
sae to s_a                    1.48    0.37
sae to s_b                    0.54    0.38
sae to sx_a                   0.16    0.30
sae to sx_b                   0.17    0.19
s_a to s_b                    1.59    1.04
sx_a to s_b                   0.95    0.47
sx_b to s_a                   0.40    0.58
sx_a to s_a                   0.73    1.90
sx_b to s_b                   0.67    1.87
sx_a to sx_b                  0.45    1.67
in_p to out_n                 1.42    0.88
in_n to out_p                 1.50    0.97
s_a, all                      7.52    9.37
s_b, all                      7.08    9.22
sx_a, all                     4.52    6.55
sx_b, all                     3.33    6.50
in_p, all                     6.80    6.45
in_n, all                     6.76    6.41
out_p, all                    7.33    7.11
out_n, all                    7.03    6.82
============================  ================================================

The channel now holds eight tracks, bottom up sa_en, sae, a vss shield, s_a,
sx_a, sx_b, s_b and a second vss shield, so that sae reaches the latch nodes
only where their risers cross it, and each outer latch track lies beside a
shield. Every latch track spans its own mirror image, so both tracks of a pair
run the same length beside the same kind of neighbour. Each s track lies
beside the sx track of its own side, so the larger couplings join nodes of one
side. The sense enable and enable risers on the right have mirrored stubs on
the left. sx_a then had 1.45 fF to vss against 1.02 fF for sx_b, and Magic's
node records gave it 35.6 um of li edge against 24.9 um, from its separate
outer contacts and li risers. sx_b therefore has a met2 strip on the vss rail
between the pairs, which brought it to 1.25 fF. Since the cross-coupled pair
is drawn at l=0.15 the strip is 1.8 um wide and ends 0.15 um short of the sx_a
risers, and the extraction gives sx_a 1.49 fF and sx_b 1.23 fF to vss (note
'Sense amplifier layout: cross-coupled pair at its settled length'). The preamplifier's
inputs now join their two quad gates on met2 and reach the auto-zero switches
through the capacitor's met4, and the output risers moved 0.31 um further out.

Results of the extracted slice after the change:

==========================================================================================  ================================================
run                                                                                         result
==========================================================================================  ================================================
``signoff sim signoff/fagus.toml slice_read --corner tt --samples 0 -j 1``                  read_errors=0, preamp_overshoot_v=0
``signoff sim signoff/fagus.toml slice_read --corner tt --samples 40 -j 3``                 read_errors=0, preamp_overshoot_v=0
``signoff sim signoff/fagus.toml slice_read --corner ss_cold --samples 40 -j 3``            read_errors=0, preamp_overshoot_v at most 0.048
``signoff sim signoff/fagus.toml slice_read --corner fs_hot --samples 40 -j 3``             read_errors=0, preamp_overshoot_v at most 0.003
``signoff sim signoff/sense_slice.toml slice_offset --corner tt --samples 0``               offset_mv=4.05, schematic_offset_mv=0.02
``signoff sim signoff/fagus.toml read_timing --corner tt --samples 0 -j 1``                 normal_split_mv=181.85
==========================================================================================  ================================================

The extra wiring raised amp_energy_fj at tt from 557 to 625 fJ, against 388
fJ for the schematic. Before the change slice_offset gave offset_mv=18.9 and read_timing gave
normal_split_mv=179.65. The schematic gives normal_split_mv=310.74, and the gap
is not the amplifier's. In a probe deck of the read_timing run, dropping the
wiring capacitance of dl and dlb took normal_split to 225 mV, and dropping that
of the bitlines and plates as well took it to 284 mV.

The offset of 4 mV is still open. In probe decks of the slice_offset run,
dropping every wiring capacitor of the amplifier's inner nets gave 0.13 mV,
and dropping only those of the output latch nets (dec_an, dec_bn, q_int, q_b,
la_x, lb_x) gave -0.14 mV, while setting each pair of the StrongARM and the
preamplifier to the mean of its two sides left 5.1 mV. This suggests that near
balance the output latch, whose columns are not mirrored, decides the result
rather than the StrongARM, and that the latch nets are the next to draw as
mirror images. They are now (note 'Sense slice: systematic offset from the logic
row').
