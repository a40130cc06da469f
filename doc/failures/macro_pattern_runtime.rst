Macro pattern run time
======================

The first macro_pattern deck ran with a 50 ps print step and ngspice's
defaults. ``signoff sim signoff/fagus.toml macro_pattern --corner tt`` stopped at
its 60-minute time-out before the end of the 2.17 us pattern. A copy of the
same deck cut to its first 120 ns, run with ``rusage all``, took 188 s of
transient analysis for 6099 time points, of which 955 were rejected. XSPICE
lowers trtol from 7 to 1 as soon as the netlist holds an A device (the
d_cosim sequencer and its bridges), so the truncation error control of the
2,200 transistors had become seven times tighter than in an analog deck.

The deck now sets ``xtrtol=7``, a reltol of 3e-3 and a 100 ps print step. The
same 120 ns took 100 s for 2552 points with 14 rejected. The logic's 100 ps
edges still place their own breakpoints. The benches that resolve a 25 mV
split (sa_offset, slice_read, slice_wake) keep the default tolerances.
