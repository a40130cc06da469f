Read energy on the extracted slice
==================================

With the drawn slice extracted into macro_pattern, the read energy per word at
tt rose past the 3.5 pJ limit. On the schematic slice with its estimated wire
loads the same circuit gave 3.180 pJ (``signoff sim signoff/fagus.toml
macro_pattern --corner tt`` on the amplifier with the output tie and the
cross-coupled nmos at w=2 l=0.15).

Cause
-----

Nearly all of the rise is on the slices' own supply pin, the amplifier's
wiring that switches in every read. The schematic carried 15 fF on each data
line and 3 fF on each plate and nothing on the amplifier's inner nets. The
extraction puts, on each slice, 14.8 fF on sa_en, 7.2 fF on gate_az, about
9.3 fF on each of s_a and s_b, 6.7 fF on each of sx_a and sx_b, about 7 fF on
each preamplifier input and output and about 10 fF on the output latch's nets.
sa_en runs from the logic row at the bottom of the amplifier to the output tie
at the top. In a probe deck of slice_read at tt, dropping every wiring
capacitor of the amplifier's inner nets took amp_energy_fj from 562 to 390 fJ.

Attempts
--------

Each figure is macro_pattern at tt, run alone with ``signoff sim
signoff/fagus.toml macro_pattern --corner tt -j 1``.

.. list-table::
   :header-rows: 1

   * - Drawing
     - energy_pj
     - energy_slice_pj
     - energy_phase_pj
     - access_ns
   * - schematic slice, estimated loads
     - 3.180
     -
     -
     - 3.935
   * - first drawing (commit 290436f), the core's estimated phase wires still in place
     - 4.453
     - 2.456
     - 1.053
     - 4.263
   * - StrongARM wiring made symmetric (commit b5322b5), phase wire estimates across the slices removed from the core (commit ab0215c)
     - 4.259
     - 2.503
     - 0.810
     - 4.235
   * - one sa_en line on the centre line to the output tie and a keeper row beside it, logic row mirrored (commit 2516113)
     - 3.964
     - 2.208
     - 0.797
     - 4.199

The second attempt was run with the cross-coupled nmos at l=0.3 in both the
drawing and the schematic, as drawn at the time. The phase wires had been
counted twice in the first attempt, once as the core's estimates and once in
each slice's extraction.

What is left
------------

The read is 0.46 pJ over the limit, about 115 fJ per slice. Meeting it on the
layout needs the amplifier's switched wiring cut by about two thirds, which
the present floorplan does not allow: the enable keeper, its pull-downs and
the output tie would have to sit beside the devices they drive, and the
StrongARM's pmos pulled toward the centre line. Outside the slice, the
decoder and word line take 0.553 pJ against the 0.3 pJ of the plan's energy
table. read_energy stands on the pending list with its best figure until one
of these is done.
