Slice offset: preamplifier gain lost to the drawn output wiring
===============================================================

On the extracted slice the offset after compensation over 40 seeds came to
2.70 mV at tt and 3.96 mV at ss_cold, against 1.41 and 2.18 mV for the
amplifier's schematic in sa_offset. The nominal offset is -1.24 mV at tt and
-1.74 mV at ss_cold, against 0.02 and -0.04 mV for the schematic slice in the
same deck. With ``signoff run signoff/sense_slice.toml``, slice_offset at tt
and slice_offset_corners are met, and the project row slice_offset_band misses
at ss_cold with a mean minus 3 sigma of -13.57 mV against -12 mV. With the read window remade on the extracted slice (CI run of commit f8a749e) the sigma at ss_cold is 3.92 mV and the band misses at fs_hot (-13.42 mV) and ss_cold (-13.41 mV).

Cause
-----

A copy of the nominal ss_cold deck ran one transient with a split of +5 mV
and one with -5 mV, and printed the preamplifier's output difference at sense
enable (sae at half supply). The gain is the change of that difference over
the change of the data-line split (about 9.7 mV).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Output difference at sense enable, +5 / -5 mV (mV)
     - Gain
   * - extracted
     - +10.45 / -9.20
     - 2.03
   * - extracted, no wiring on out_p and out_n
     - +15.63 / -13.79
     - 3.04
   * - schematic
     - +19.80 / -13.49
     - 3.47

Each output carries 7.1 to 7.4 fF of wiring: 2.3 to 2.6 fF to vss, 1.1 to
1.2 fF to the opposite cap's bottom plate, 0.9 to 1.0 fF to the opposite input
and 0.5 fF to the other output. Dropping any one of these groups alone gave a
gain of 2.12 to 2.24, so the loss comes from the total. The StrongARM's
offsets are divided by this gain, and the residue grows in proportion.

Rerunning the 40 ss_cold seeds with the output wiring scaled in copies of the
extracted netlist gave 3.72 mV at half the wiring, 3.42 mV at 30 % and 2.99 mV
with none, so the band row needs about 80 % of it gone. Each output riser runs
about 20 um on metal2 from the StrongARM's gates through the preamplifier to
the auto-zero switches and the equalizer, and the bottom plates cover it for
about 5 um. Moving both risers 0.5 um outward cut the input coupling from 0.90
to 0.77 fF but put them beside the plate risers, and the totals rose from 7.10
and 7.40 fF to 7.20 and 7.51 fF, so that drawing was not kept.

Centring the mean
-----------------

The nominal offset (-1.24 mV at tt, -1.74 at ss_cold, -1.84 at fs_hot) is a
systematic offset of the drawing. Copies of the nominal tt deck with chosen
groups of the extracted capacitors replaced by the mean of each capacitor and
its mirror image (in_p with in_n, out_p with out_n, plate_p with plate_n, s_a
with s_b, sx_a with sx_b, dl with dlb, bl with blb) gave 0.02 mV with every
group averaged and 0.17 mV with the amplifier's alone, so it comes from the
amplifier's wiring. Its largest term is the load of the preamplifier outputs
to vss, 2.56 fF on out_p and 2.28 fF on out_n, because out_p joins the outer
fingers of the StrongARM pair by a met1 line across the pair. 0.1 fF more from
out_n to vss moved the offset by +0.31 mV and 0.1 fF more on out_p by
-0.31 mV, while 0.1 fF between the two outputs moved nothing.

Two met2 stubs of out_n on the vss rails beside its riser (2.0 and 1.0 um)
brought out_n to 2.58 fF to vss. DRC and LVS passed, and the nominal offset
became 0.26 mV at tt, 0.07 mV at ss_cold and 0.02 mV at fs_hot. Forty seeds
of ``signoff sim signoff/sense_slice.toml slice_offset --corner
tt,ss_cold,fs_hot --samples 40`` moved every sample by +1.57 to +1.85 mV on
average (correlation 0.997 or more with the same seeds before), but the sigma
grew from 2.70 to 2.74 mV at tt, from 3.92 to 4.01 mV at ss_cold and from
3.91 to 3.96 mV at fs_hot. slice_offset_corners then missed at ss_cold, and
the band missed on the other side (mean plus 3 sigma 12.22 mV at ss_cold and
12.02 mV at fs_hot). The stubs were not kept. With a sigma of 3.92 mV at
ss_cold, the band holds only for a mean within 0.24 mV of zero, so the band
needs the sigma to fall, which is the preamplifier's gain at sense enable
again.

What is left
------------

The band row stands on the pending list with its best figure. Meeting it needs
either a floorplan with the StrongARM and the auto-zero switches beside the
quad and the coupling caps clear of the outputs, or more preamplifier gain at
sense enable in the circuit. Even with no output wiring the extracted slice
stays 0.8 mV above the schematic's sigma, from the wiring of the inputs, the
plates and the StrongARM.
