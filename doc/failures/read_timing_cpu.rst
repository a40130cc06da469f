read_timing over its CPU line
=============================

The plan gives read_timing 6 core-minutes in CI, 3 corners of 20 seeds at
about 6 s a run. In the CI run of commit 94373cd its 61 runs took 12.8
core-minutes, about 12.6 s a run with mismatch and 8.7 s at tt without.

Cause
-----

The deck runs ``tran 10p 18n``, so ngspice holds its step to 10 ps over the
whole 18 ns of a write frame and a read frame, and the decoder row, the column
of 16 cells, the timer and a slice are solved at every point.

Trials
------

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

KLU gave nothing on a circuit of this size. A 20 ps limit saves a fifth of the
time and still misses the line, and 40 ps moves the split by 5 %. None was
taken. The bench stays over its line, and CI as a whole used 169.6 of the
236 core-minutes that the plan gives it.
