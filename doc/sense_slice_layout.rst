Sense slice layout
==================

The sense slice is drawn by layout/sense_slice.tcl, one Magic script that
places the kit's device generators (nfet_01v8, pfet_01v8, res_high_po_0p35
and cap_mim_m3_1) and wires them for this cell alone. ``make layout`` runs it
and writes build/layout/sense_slice.gds. ``make layout-plot`` draws
doc/sense_slice.png from that file.

.. image:: sense_slice.png
   :width: 160

The slice is 18.48 um wide, the width of four bitcell columns at a pitch of
4.62 um (layout/column_pitch.rst), and 69.36 um tall. The array sits above it.
The columns half (26.0 um) holds the four precharge pairs, the column mux and
the write driver. The amplifier half (42.36 um) holds, from the top down, the
isolation and auto-zero switches, the coupling caps over the preamplifier
with its loads beside it, the tail, the StrongARM and the logic row with the
output latch. A 1.0 um gap between the halves is crossed by the data lines on
metal2 and by the supply straps.

Floorplan and matching
----------------------

- The bitlines enter at the top on metal2, one pair per column. Each column's
  precharge pair and mux pair sit under it.
- dl and dlb run on metal2 1.0 um either side of the centre line. The four
  columns are the same cell, not mirrored, so dl and dlb tap their columns
  one bitline pitch apart. Their buses are drawn as mirror images, and vss
  shields lie between the mux rows and their select lines.
- The preamplifier pair is a cross quad of 2 um fingers with a dummy at each
  row end, centred on the slice's centre line.
- The StrongARM input pair (A B B A) and its cross-coupled nmos (A B B A) are
  interdigitated, with dummies at both ends. Every finger is its own generator
  device, so every finger has the same diffusion ends.
- The two coupling caps are mirrored units in MIM over the quad, with their
  bottom-plate tabs outward. The loads are the generator's serpentines,
  mirrored beside the quad.
- sae reaches the StrongARM's nodes only where their risers cross it, between
  vss shields. Each StrongARM net runs beside its own side's partner over the
  same length. The logic row is mirrored about the centre line with the q
  driver on it, and sa_en runs once up the centre line to the output tie.

Ports
-----

Every port is labelled on metal in the top cell. Control lines and supply
rails run the whole width on metal1, so slices abut left to right.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - bl0 to bl3, blb0 to blb3
     - metal2
     - top edge; bl at 1.025 um and blb at 3.595 um from each column's left edge
   * - pre_n, sel0 to sel3, sel_n0 to sel_n3, wde, wdata
     - metal1
     - across the columns half
   * - vdd_pre
     - metal1
     - top rail of the columns half, the precharge n-well's own supply
   * - iso, az_n, sae, vbias
     - metal1
     - across the amplifier half
   * - q
     - metal2
     - bottom edge
   * - vdd, vss
     - metal1
     - rails of both halves, joined by metal2 and metal3 straps at the sides

Extracted wiring
----------------

``signoff extract signoff/sense_slice.toml sense_slice`` gives 512 wiring
capacitors, 239.7 fF in all. On the amplifier's signal nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - in_p / in_n
     - 6.97 / 6.92
   * - out_p / out_n
     - 7.40 / 7.10
   * - plate_p / plate_n
     - 8.41 / 8.56
   * - dl / dlb
     - 10.37 / 10.45
   * - s_a / s_b
     - 9.31 / 9.20
   * - sx_a / sx_b
     - 6.72 / 6.66
   * - q
     - 1.03

in_p couples 0.90 fF to out_n and in_n 0.98 fF to out_p. sae, pre_n and the
selects couple nothing to in_p, in_n or the plates. The selects couple into
dl and dlb alike within 18 aF, and only iso and az_n, which settle before the
search's split is applied, reach the plates (72 to 74 aF and 45 to 52 aF).

The layout's own failures are notes under doc/failures (sense_amp_layout_*,
sense_columns_layout, sense_slice_*).
