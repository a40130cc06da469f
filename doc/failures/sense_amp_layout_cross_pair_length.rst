Sense amplifier layout: cross-coupled pair at its settled length
================================================================

cells/sense_amp.spice settled the StrongARM's cross-coupled nmos xsn1 and xsn2
at w=2 l=0.15, while layout/sense_slice.tcl still drew them at l=0.3. With the
drawing's length set to 0.15, ``signoff run signoff/sense_slice.toml --only
drc,lvs -j 1`` matched no longer. sx_a and sx_b were one net in the layout, so
the reset pmos of each pair merged in parallel (60 pfet_01v8 against 62), and
sa_en lacked a gate.

The shorter pair moves the outer fingers 0.3 um towards the centre line, and
with them the met2 risers that take sx_a from those fingers to the input pair.
The met2 strip that gives sx_b its share of vss load ran from 1.75 um left to
1.75 um right of the centre line at any length, so the risers at 1.8 um now
landed on it. The strip now ends 0.15 um short of the risers, wherever the
length puts them, and it is 1.8 um wide instead of 1.3 um to keep its load.

With the pair at l=0.15 the same run passes, and the extracted slice gives:

====================================================================================  ========================
run                                                                                   result
====================================================================================  ========================
``signoff sim signoff/sense_slice.toml slice_offset --corner tt --samples 0 -j 1``    offset_mv=1.21, schematic_offset_mv=0.02
``signoff sim signoff/fagus.toml slice_read --corner tt --samples 40 -j 3``           read_errors=0 for 40 seeds, amp_read_energy 617 fJ
``signoff sim signoff/fagus.toml read_timing --corner tt --samples 0 -j 1``           normal_split_mv=181.86, read_errors=0
====================================================================================  ========================

sx_a and sx_b have 1.49 and 1.23 fF to vss, against 1.45 and 1.25 fF at l=0.3.
