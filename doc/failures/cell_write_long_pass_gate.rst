Bitcell write with a long pass gate
===================================

The read current was cut by lengthening the pass gate from 0.18 to 1.5 um at
0.42 um of width, which gives 35.4 uA at tt (cell_read_ua of read_timing). With
the pull-ups left at the first cut's 0.42/0.15 um, the write of 1 into a cell
holding 0 never flipped it. ``signoff sim signoff/fagus.toml read_timing --corner
tt --samples 0`` and the same run at fs_hot stopped with "the measure t_flip found
nothing", while sf_cold still wrote (write_ns = 0.564). The long pass gate could
no longer pull the 1 node below the trip point of the other inverter against a
short pull-up.

The pull-ups were lengthened to 1.0 um. The same runs then gave write_ns = 0.743
at tt, 1.180 at fs_hot and 0.744 at sf_cold, the time from the word line's rise
to the flip of the cell, inside the 2 ns write word line.
