Sense slice: systematic offset from the logic row
=================================================

With the cross-coupled pair at l=0.15, ``signoff sim signoff/sense_slice.toml
slice_offset --corner tt --samples 0 -j 1`` gave offset_mv=1.21 on the
extracted slice against schematic_offset_mv=0.02 (4.05 mV before, at l=0.3).
Probe decks of that run had shown that dropping only the wiring capacitors of
the output latch nets took the offset to -0.14 mV (note 'Sense slice:
parasitic imbalance of the StrongARM on the extracted slice').

The logic row below the StrongARM was drawn as a mirror image about an axis
1.975 um left of the slice's centre line, with the keeper to its right, so
the decision risers of s_a and s_b came down 6.6 um left and 2.6 um right of
the centre line. Within the row, the tracks were not mirrored. q_int ran on
the third track beside sa_en, which spanned the whole row on the fourth, and
q_b ran on the first: q_int had 0.57 fF to sa_en and q_b 0.21 fF.

The decision buffers and the output latch now stand as mirror images about
the slice's centre line, with the q driver on it, at a 1.0 um column pitch.
Each b side net lies on the track that its a side net takes when the row is
turned half a turn about its centre (dec_a and dec_an on the first track,
q_b on the second, q_int on the third, dec_bn and dec_b on the fourth), so
q_b and q_int each lie beside one decision net over the same length. A gate
pad's li rises as far as its mirror image's. sa_en no longer crosses the row.
Each enable pull-down reaches it at its own end, on the fourth track on the
left and the first on the right, and goes up to the StrongARM channel by met2
risers of equal length, 6.2 um either side of the centre line. The decision
risers come down 4.865 um either side of it, between the enable risers of
the channel above, and 1.3 um inside those from the logic. The keeper stands beyond the b
side, and the enable pull-up xenu, which no longer fits beside it, stands in
the pmos row over the b pull-down with its gate pad above.

Wiring capacitance from the extraction, summed per net and per pair, in fF
(before: commit e9fd5d4, after: this change):

======================  ======  =====
net or pair             before  after
======================  ======  =====
q_int, all              2.39    2.12
q_b, all                2.71    2.92
dec_a, all              1.81    1.75
dec_b, all              1.80    1.74
dec_an, all             1.53    1.58
dec_bn, all             1.52    1.64
sa_en to q_int          0.57    0.00
sa_en to q_b            0.21    0.00
sa_en to dec_a          0.25    0.16
sa_en to dec_b          0.33    0.19
sa_en to dec_an         0.15    0.00
sa_en to dec_bn         0.07    0.00
sa_en to s_a            0.44    0.66
sa_en to s_b            0.52    0.81
======================  ======  =====

q_b keeps 0.25 fF more to vss and 0.30 fF more to q than q_int has, from the
gate of the q driver, which only q_b drives. The decision risers now pass
nearer the enable risers, and s_b, whose riser runs 1.2 um further up the
channel beside the enable's, has 0.15 fF more to sa_en than s_a. A trial
that ran the s_a riser as far up gave s_a 0.76 fF to sa_en, but 0.27 fF more
in all, and doubled the offset at tt (1.65 mV).
With the enable risers from the logic at the enable switch's 5.365 um
instead of 6.2 um, sa_en had 1.00 and 1.15 fF to s_a and s_b and the offset
at tt was 0.76 mV.

===============================================================================================  ===========================================
run                                                                                              result
===============================================================================================  ===========================================
``signoff sim signoff/sense_slice.toml slice_offset --corner tt --samples 0 -j 1``               offset_mv=0.61, schematic_offset_mv=0.02
``signoff sim signoff/fagus.toml slice_read --corner tt --samples 40 -j 3``                      read_errors=0 for 40 seeds
``signoff sim signoff/fagus.toml slice_read --corner ss_cold --samples 40 -j 3``                 read_errors=0 for 40 seeds
``signoff sim signoff/fagus.toml slice_read --corner fs_hot --samples 40 -j 3``                  read_errors=0 for 40 seeds
``signoff sim signoff/fagus.toml slice_read --corner tt --samples 0 -j 1``                       read_errors=0, amp_energy_fj=619
``signoff sim signoff/fagus.toml read_timing --corner tt --samples 0 -j 1``                      normal_split_mv=182.09, read_errors=0
===============================================================================================  ===========================================

At fs_hot and ss_cold the extracted slice's offset search finds no flip,
before this change as after it. In a probe deck of the fs_hot run the latch
has not finished setting q when the bench samples it at 13.1 ns. With a
40 mV split q_b is still at 0.77 V then and q at 0.09 V, while the
schematic's search gives 0.14 mV.
