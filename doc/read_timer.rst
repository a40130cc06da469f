Read timer and cell read current
================================

A read's word line is ended by the read timer once a replica bitline has fallen far enough, so the bitlines of the open row move a few hundred millivolts instead of the whole supply. The cell's read current is held to about 52 uA at tt by a long pass gate, because the timer's stop path lasts a few hundred picoseconds. A write keeps the clocked word line for its whole period.

Bitcell
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - pass gates
     - 0.42/1.0
     - read current of about 52 uA at tt, a split that the replica holds near 200 mV
   * - pull-downs
     - 1.0/0.15
     - hold the 0 node against the pass gate
   * - pull-ups
     - 0.42/1.0
     - weak enough for the long pass gate to write at fs_hot

The 1.0 um pass gate gives more current than the 30 to 40 uA of review case T1. That range was set so that the timer's stop delay would hold a tt read near 300 mV, but the split is held by the replica, which has the same pass gate. With the final decoder and the timer of the intermediate design, the read_timing deck of ``signoff sim signoff/fagus.toml read_timing --corner tt --samples 0`` was also run directly in ngspice with the pass gates of the bitcell and the replica cell set to 1.2 and 1.5 um.

.. list-table::
   :header-rows: 1

   * - Pass gate L (um)
     - Read current (uA)
     - Split (mV)
     - Swing (mV)
     - Decoder (fJ)
     - Timer (fJ)
   * - 1.5
     - 35.4
     - 156.6
     - 184.6
     - 374.2
     - 247.3
   * - 1.2
     - 44.0
     - 154.6
     - 179.5
     - 326.5
     - 240.1
   * - 1.0
     - 52.2
     - 152.1
     - 174.5
     - 293.5
     - 235.4

That timer had a 4 um stop pmos (design-failure note 'Read timer: split margin at sf_cold with a small replica'). The split hardly moves with the length, while the word line's gate area falls with it, so the 1.0 um gate was kept. The cost is a lower read margin and retention voltage, given below.

The cell was rechecked with 40 seeds at every corner. read_snm is mean minus 3 sigma from cell_snm at 1.62 V, and retention_slow the same from cell_srrv at 1.8 V, both from ``signoff run signoff/fagus.toml`` in the CI run of commit 94373cd, which holds the smaller precharge devices of the phase drivers' resize. The write is that of read_timing, a full-swing write of 1 through the slice's mux and write driver into a cell holding 0 on a 16-cell column, with ``--samples 40`` at sf_cold and fs_hot. write_ns is the time from the word line's rise to the flip of the cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_snm (mV)
     - retention_slow (V)
     - lowest retention sample (V)
     - write_ns over 40 seeds
   * - tt
     - 430.4
     - 0.809
     - 0.836
     -
   * - ss_cold
     - 449.3
     - 1.022
     - 1.118
     -
   * - ff_hot
     - 393.1
     - 0.727
     - 0.877
     -
   * - sf_cold
     - 391.1
     - 0.961
     - 1.063
     - 0.523 to 0.574
   * - fs_hot
     - 447.9
     - 0.814
     - 0.910
     - 0.757 to 0.815

The write runs were made with the 4 um stop pmos of the intermediate design. That pmos is off in a write, because wde holds the replica bitline above 1.59 V, so the final circuit writes the same way (0.523 to 0.561 ns over its first 20 seeds at sf_cold, from the mismatch run below). With the 1.5 um pass gate the cell gave 411.9 mV of read_snm and 0.847 V of retention_slow at their worst corners, and writes of 0.719 to 0.773 ns at sf_cold and 1.133 to 1.222 ns at fs_hot. The shorter pass gate costs about 20 mV of read margin and up to 0.15 V of retention voltage, and it writes faster. The smaller precharge widened the retention spread at ff_hot and fs_hot: with the old precharge the branch's own runs gave 1.115 V and 1.114 V there, against 0.727 V and 0.814 V now. The old precharge's leakage held the floating bitline up at the hot corners, as the note 'Bitcell retention on the slow ramp' shows.

The slice's own read with this cell, ``signoff sim signoff/fagus.toml slice_read --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``, was stopped for time after 40 seeds at tt and ss_cold and 10 at ff_hot. Those 90 reads had no errors, a split of at most 23.98 mV at sense enable and a preamplifier overshoot of at most 0.121 V. sf_cold and fs_hot were not run. slice_wake at the five corners gave no errors and wake_split_mv of 23.43 to 24.62.

The first cut had 327 mV of read_snm at its worst corner and 0.538 V of retention_slow at ss_cold. A long pass gate raises both, because the read disturb and the retention ramp both pit the pass gate against the pull-down.

The current was cut by the pass gate's length and not by an underdriven read word line, because a longer channel keeps the cell's corner spread. A DC operating point of the first-cut cell with its word line at 0.6 VDD, run outside the project's benches, gave 33.4 uA at tt but 11.3 uA at ss_cold, 12.4 uA at fs_hot and 63.1 uA at ff_hot, a spread of 5.6. The 1.0 um pass gate gives 28.3 to 57.0 uA, a spread of 2.0 (cell_read_ua below). Its cost is the gate capacitance on the word line, which is counted in the decoder's energy below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - wl_en
     - in
     - word-line enable from the phase drivers, high from S to S + 2 ns
   * - wde
     - in
     - write enable from the phase drivers; high in a write, it holds the dummy word line low
   * - wl_en_n
     - out
     - gated enable, active low, to the 16 row nors of the decoder
   * - rbl
     - out
     - replica bitline, brought out for its wire load
   * - dwl
     - out
     - dummy word line, brought out for its wire load
   * - vdd, vss
     - supply
     - the decoder's supply

Operation
---------

The timer sits between the phase drivers and the decoder, which has no enable inverter of its own. When wl_en rises, its nand pulls wl_en_n low and the addressed word line rises. In the same edge a dummy row, a copy of the decoder's nor, buffer and driver with a sixth of the driver's width, raises the dummy word line onto two replica cells. Each replica cell is the bitcell's pass gate and pull-down with the 0 node held low. The replica bitline carries four cells and 2 fF of wire and is precharged while the dummy row is off. Two cells discharge it, so it falls several times faster than a read bitline, and once it passes the trip point of the nand, wl_en_n rises and the word line falls. The nand's pmos on the replica line is only twice its nmos, so the trip is low enough that the replica's fall, which follows the cell, is a real part of the word line's open time. The stop path is that nand, the row nor, the row buffer and the row driver.

The dummy word line follows wl_en and not the gated enable, so the replica bitline keeps falling after the stop and the word line cannot start again before wl_en falls. In a write, wde keeps the dummy word line low and the replica bitline stays precharged. wde and wl_en leave the phase drivers on the same edge through chains of six stages, and the wl_en chain's delay stages have weak pull-ups. At ff_hot the replica bitline fell no lower than 1.943 V of 1.98 V in the write frame (write_rbl_min_v), and no lower than 1.775 V over 20 seeds, so wde arrives before the dummy row can move it far.

Choice of the replica
---------------------

This comparison was made with the 1.5 um pass gate, the first timer (four replica cells and twelve loads, an 8 um stop pmos) and the first decoder. A delay chain of five inverters in place of the replica was tuned to the same split at tt (channel lengths 0.3 um for the nmos and 0.4 um for the pmos) and run against the replica with the same nand and decoder. Each figure is normal_split_mv from ``signoff sim signoff/fagus.toml read_timing --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica (mV)
     - Delay chain (mV)
   * - tt
     - 202.1
     - 196.3
   * - ss_cold
     - 249.2
     - 265.3
   * - ff_hot
     - 183.0
     - 166.3
   * - sf_cold
     - 246.1
     - 308.2
   * - fs_hot
     - 155.4
     - 133.5
   * - highest over lowest
     - 1.6
     - 2.3
   * - timer supply at tt, per read frame
     - 388 fJ
     - 306 fJ

The chain follows the logic, not the long pass gate, so it holds the split less well at sf_cold and fs_hot. The replica was kept, at a cost of about 80 fJ per read. Only the replica is in the netlist.

Results
-------

``signoff sim signoff/fagus.toml read_timing --corner CORNER --samples 0`` gives the typical read. The split is measured on the bitline, and times are from the clock edge S that samples the read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Word line rises (ns)
     - Word line falls (ns)
     - Sense enable (ns)
     - Split at +0.1, 0.2, 0.3, 0.5, 1.0 ns (mV)
     - Split at sense enable (mV)
     - Swing (mV)
     - Read current (uA)
   * - tt
     - 2.204
     - 2.553
     - 3.543
     - 57, 175, 284, 216, 206
     - 204.7
     - 228.2
     - 52.2
   * - ss_cold
     - 2.583
     - 3.117
     - 3.577
     - 33, 133, 233, 420, 289
     - 289.0
     - 306.8
     - 44.2
   * - ff_hot
     - 2.026
     - 2.304
     - 3.525
     - 79, 206, 239, 187, 179
     - 175.4
     - 207.7
     - 57.0
   * - sf_cold
     - 2.460
     - 2.897
     - 3.569
     - 49, 170, 308, 364, 267
     - 266.6
     - 287.5
     - 55.9
   * - fs_hot
     - 2.370
     - 2.837
     - 3.557
     - 20, 80, 136, 186, 153
     - 151.7
     - 173.5
     - 28.3

The split over the five corners runs from 151.7 to 289.0 mV, a ratio of 1.90, against 155.4 to 249.2 mV (1.6) for the first timer with the 1.5 um pass gate. The smaller replica tracks the cell less well, because more of the word line's open time is logic delay. The split rises while the word line is open, and part of it is then shared with the data line and the coupling caps through the mux, so it settles lower. At sf_cold the bitline split reaches 364 mV 0.5 ns after the word line rises and settles at 267 mV before sense enable. The offset benches should apply the settled value from the word line's fall to sense enable.

With mismatch, ``signoff sim signoff/fagus.toml read_timing --corner CORNER --samples 20`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest split of 20 seeds (mV)
     - Highest (mV)
     - Sigma (mV)
     - Mean minus 3 sigma (mV)
     - First timer, lowest and sigma (mV)
   * - ss_cold
     - 216.6
     - 314.3
     - 27.8
     - 177.3
     - 207.9, 10.7
   * - sf_cold
     - 170.7
     - 281.4
     - 32.0
     - 123.4
     - 192.4, 12.2
   * - ff_hot
     - 154.6
     - 203.9
     - 13.4
     - 134.3
     - 173.9, 6.0

The phase drivers' resize (nmos column selects raised only in writes, smaller precharge devices) was merged after these runs. On the merged circuit ``signoff sim signoff/fagus.toml read_timing --corner ss_cold,sf_cold,ff_hot,tt`` with 20 seeds gave lowest splits of 232.9 mV at ss_cold, 187.6 mV at sf_cold, 166.6 mV at ff_hot and 188.4 mV at tt, and without mismatch splits of 293.5, 270.9, 182.1 and 207.8 mV and a typical swing of 231.9 mV at tt. fs_hot was not rerun.

Energy
------

read_timing puts the decoder, the timer and the slice's precharge on supplies of their own and integrates each over the 8 ns read frame. At tt the decoder drew 302.8 fJ, the timer 226.4 fJ and the precharge of the one read column 9.7 fJ, against 411.4, 387.8 and 7.5 fJ for the first timer and the 1.5 um pass gate. The groups below were split onto supplies of their own in a copy of that deck, run directly in ngspice at tt without mismatch.

.. list-table::
   :header-rows: 1

   * - Group
     - First timer (fJ)
     - Now (fJ)
     - Change
   * - row drivers (word lines)
     - 326.9
     - 240.6
     - pass gate l 1.5 to 1.0 um, driver 8/4 to 6/3 um
   * - row buffers
     - 62.3
     - 45.5
     - 2/1 to 1.5/0.75 um, a fanout of four into the smaller driver
   * - row nors
     - 21.9
     - 16.5
     - pmos stack 1.68 to 1.0 um
   * - address inverters and predecoders
     - 0.3
     - 0.3
     - unchanged
   * - stop nand and the enable line
     - 148.4
     - 115.1
     - pmos 2 and 8 um to 1 and 2 um, and the nors' smaller enable gates
   * - dummy row and dummy word line
     - 113.4
     - 58.4
     - driver 2/1 to 1/0.5 um, two replica cells in place of four
   * - replica bitline
     - 114.3
     - 43.8
     - four cells and 2 fF of wire in place of sixteen cells and 8 fF
   * - enable inverter
     - 11.7
     - 9.2
     - unchanged; the dummy nor's pmos are smaller

The word line still takes most of the decoder's share. Its 16 pass gates with a channel hold about a third less gate area than with the 1.5 um gate, and the stop nand's share is mostly the enable line to the 16 row nors.

The whole macro, ``signoff sim signoff/fagus.toml macro_pattern --corner tt``, read all 512 bits correctly with access_ns = 3.912 and printed energy_pj = 4.119, of which the decoder and timer supply drew 0.553 pJ and the precharge 0.356 pJ per read. Before these changes the same run gave 0.828 pJ and 0.314 pJ of 4.358 pJ. The bitlines' share rose because the split now reaches about 280 mV at tt before the word line falls. The intermediate design with the 4 um stop pmos gave 0.554 pJ for the decoder and timer and 0.244 pJ for the precharge, of 4.019 pJ, but too little split margin at sf_cold. At ss_cold it read 512 bits correctly with access_ns = 4.124. The other corners of macro_pattern were not run with this cell and timer.
