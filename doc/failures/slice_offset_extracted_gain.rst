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

What is left
------------

The band row stands on the pending list with its best figure. Meeting it needs
either a floorplan with the StrongARM and the auto-zero switches beside the
quad and the coupling caps clear of the outputs, or more preamplifier gain at
sense enable in the circuit. Even with no output wiring the extracted slice
stays 0.8 mV above the schematic's sigma, from the wiring of the inputs, the
plates and the StrongARM.
