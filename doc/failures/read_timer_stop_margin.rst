Read timer: split margin at sf_cold with a small replica
========================================================

To cut the decoder and timer energy, the replica was reduced to two cells on
the dummy word line and two loads (from four and twelve), the dummy row to a
sixth of the row driver, the stop nand's pmos from 8 to 4 um, and the pass
gates of the bitcell and the replica cell were shortened from l 1.5 to 1.0.
``signoff sim signoff/fagus.toml read_timing --corner tt --samples 0`` then gave
293.5 fJ for the decoder and 235.4 fJ for the timer, with normal_split_mv =
152.1 and swing_mv = 174.5.

With mismatch, ``signoff sim signoff/fagus.toml read_timing --corner sf_cold
--samples 40`` gave a split of 83.5 to 200.8 mV, a mean of 127.7 mV and a sigma
of 28.2 mV, so 43.2 mV at mean minus 3 sigma. The first timer had given 192.4
mV as its lowest split and 12.2 mV of sigma over 20 seeds. The normal_split row
still held (85.5 mV over the first 20 seeds), but a minus-3-sigma read no
longer reached 50 mV.

Cause
-----

Over the 40 seeds the split followed the word line's open time with a
correlation of 0.97, and that time had a sigma of 29 ps. With a 4 um pmos
against the 1 um nmos the nand tripped when the short replica line had fallen
only a little, so nearly all of the open time was the logic delay of the dummy
row and the stop path. Its minimum-size devices carry most of the mismatch,
and the stronger cell turns each picosecond into more split.

Fix
---

The stop pmos was narrowed to 2 um, so the replica line falls further before
the trip. Seven of the 40 seeds (the five lowest and the two highest) were
rerun in copies of their sample decks with only that device changed. The five
lowest then gave 170.7 to 180.9 mV instead of 83.5 to 93.5 mV, and the two
highest 281.4 and 307.4 mV instead of 171.0 and 200.8 mV. At tt without
mismatch the swing rose to 228.2 mV and the decoder and timer together stayed
at 529 fJ, since the narrower pmos loads the replica line and the enable line
less. With the final circuit, ``signoff sim signoff/fagus.toml read_timing
--corner sf_cold --samples 20`` gave 170.7 to 281.4 mV with a sigma of 32.0 mV,
so 123.4 mV at mean minus 3 sigma. The wider split costs bitline energy, which
the read timer's documentation gives.
