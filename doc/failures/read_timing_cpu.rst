read_timing over its CPU line
=============================

The plan gives read_timing 6 core-minutes in CI, 3 corners of 20 seeds at
about 6 s a run. In the CI run of commit 94373cd its 61 runs took 12.8
core-minutes, about 12.6 s a run with mismatch and 8.7 s at tt without.

Cause
-----

The deck ran ``tran 10p 18n``, so ngspice held its step to 10 ps over the
whole 18 ns of a write frame and a read frame, and the decoder row, the column
of 16 cells, the timer and a slice were solved at 1850 points. ngspice's own
statistics (``rusage all``) on one ss_cold seed put about 5 s in the
transient and about 4 s in expanding the kit's subcircuits, which grows with
the number of transistors (about 650 here) and not with the step.

First trials
------------

The tt run of that CI run was rerun by hand in ngspice with one change at a
time, on one core each:

.. list-table::
   :header-rows: 1

   * - Change
     - Time (s)
     - normal_split_mv
     - wl_fall_ns
   * - none
     - 8.7
     - 207.75
     - 2.5534
   * - ``option klu``
     - 8.9
     - 207.75
     - 2.5534
   * - step limit 20 ps
     - 7.0
     - 208.50
     - 2.5548
   * - step limit 40 ps
     - 7.3
     - 218.87
     - 2.5736

KLU gave nothing on a circuit of this size, and ``option bypass=1`` gave
nothing either. A looser fixed limit moves the split, because ngspice's
default truncation tolerance (``trtol=7``) then lets the step grow across the
word line's fall.

Fix
---

The deck now lets the truncation error set the step, with ``trtol=1`` and a
300 ps ceiling (``tran 10p 18n 0 300p``). On one ss_cold seed this took 483
points against 1850 and 1.9 s of transient against 5.2 s, with the split
within 0.1 %. Against the CI run of 94373cd, the same 20 seeds at each corner
(``signoff sim signoff/fagus.toml read_timing --corner C --samples 20``)
moved normal_split_mv by -1.8 to +3.1 % at ss_cold, -3.4 to +2.8 % at
sf_cold and 0.0 to +1.7 % at ff_hot, wl_fall_ns by at most 0.5 %, and the
split's steep first point (split_100ps_mv) by up to 12 % at sf_cold, where a
10 ps shift of the word line's rise is that much. The 20 ss_cold seeds took
220 s of wall time on one core before the change and 81 s after it.

In the CI run of commit f062181 the 61 runs took 4.13 core-minutes, against
the 6 of the plan's line, with normal_split at least 168.7 mV (ff_hot,
sample 3).
