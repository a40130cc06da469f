Retention step finder missed real flips
=======================================

The first step finder in the retention measurement accepted a fall of the held
bitline current only when it exceeded a quarter of the largest current in the
file. That largest current came from the precharge settling before the ramp, and
a flip on the 1 us ramp at ss_cold happens near 0.1 V of cell supply, where the
current before the step is only 10 to 30 uA. The post script then exited with "no
step down in the bitline current" (signoff sim cell_srrv at fs_hot, and at
ss_cold with --samples 5, where 3 of 5 runs gave no value), which also voided
the slow-ramp figure of those runs.

The search now starts where the cell supply leaves its full value, so the
precharge settling is not part of the scale, and a flip must lose more than half
of the current within 20 mV of supply and at least 2 % of the largest ramp
current. A rise of the current is still never taken as a flip. Every run at the
five corners and all ten mismatch runs at tt and ss_cold then gave both figures.

In the first CI run with 40 seeds (``.ci/run`` on the commit that added the
notes on the macro bench runtime), sample 8 at ss_cold never flipped on the
1 us ramp: its held bitline current fell smoothly to its leakage as the cell
supply reached 0 V, so there was no step to find, and the post script again
voided the slow-ramp figure of that run (1.138 V) along with it. The deck now
also writes the two storage nodes. When the current has no step, the script
reads the nodes, and if the cell still stores its 0 at every point of the ramp
above 0.05 V of supply, it prints the ramp down to 0.05 V as the figure, a
lower bound, and says so in the run's log. A run with no step whose nodes
exchanged above 0.05 V, or whose ramp stops above it, still fails. ``signoff
sim signoff/fagus.toml cell_srrv --corner ss_cold --samples 8`` then gave both
figures in all eight runs, 1.750 V for the fast ramp of sample 8.

With the long pass gates of the read timer's cell, ``signoff sim signoff/fagus.toml
cell_srrv --corner ss_cold`` printed srrv_fast_v = 1.8001 for sample 16. On the 1 us ramp
that cell kept its 0 until the supply had stopped at 0 V, and the current stepped only then,
so the step finder placed the flip at 0.7 uV of supply. A step below 0.05 V is now handled
like no step: the nodes are read, and if the cell still held its 0 above 0.05 V the ramp down
to 0.05 V is printed as a lower bound (1.7501 V for that sample). A step below 0.05 V with
nodes that exchanged above it fails the run.
