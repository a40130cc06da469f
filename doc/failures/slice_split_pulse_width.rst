Slice split search with the weaker cell
=======================================

With the 35 uA cell, ``signoff sim signoff/fagus.toml slice_read --corner fs_hot
--samples 0`` reached split_mv = 23.995 only at peak_mv = 1779.5, a word line
160 mV above the 1.62 V supply. The triangular read pulse of two 100 ps edges
was too short for the weaker cell, and the search stopped at 1.8 V at every
corner, so a weaker sample at a 1.62 V corner had no room left.

The read pulse of slice_read and slice_wake now holds its peak for 0.2 ns and
ends at the same time as before, so the split is still frozen before sense
enable, and the search stops at the supply. The same run then gave
peak_mv = 1050.1 at fs_hot, and the five corners without mismatch needed 918.9
to 1050.1 mV.
