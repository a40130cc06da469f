Slice read split search
=======================

The first slice_read deck set the 25 mV split by delaying the rise of a full
word-line pulse towards sense enable. At tt the cell sinks about 136 uA, so
even the shortest lead the search allowed (50 ps) left 174 mV on the bitline
at sense enable (``signoff sim signoff/fagus.toml slice_read --corner tt``),
and a 100 ps word-line edge alone is worth more than 25 mV.

Each read now gets a short triangular word-line pulse that ends before sense
enable, and the search sets its height. The split is then frozen on the
bitline when the amplifier fires, and the search takes it to within 0.8 mV of
24 mV by a secant on the square root of the split. The write frames keep the
normal word-line pulse.
