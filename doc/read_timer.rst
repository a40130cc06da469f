Read timer and cell read current
================================

A read's word line is ended by the read timer once a replica bitline has fallen far enough, so the bitlines of the open row move a few hundred millivolts instead of the whole supply. The cell's read current is cut to about 35 uA at tt by a long pass gate, because the timer's stop path lasts a few hundred picoseconds. A write keeps the clocked word line for its whole period.

Bitcell
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - pass gates
     - 0.42/1.5
     - read current of about 35 uA at tt
   * - pull-downs
     - 1.0/0.15
     - hold the 0 node against the pass gate
   * - pull-ups
     - 0.42/1.0
     - weak enough for the long pass gate to write at fs_hot

The cell was rechecked with 40 seeds at every corner. read_snm is mean minus 3 sigma from ``signoff sim signoff/fagus.toml cell_snm --corner CORNER --samples 40`` at 1.62 V, and retention_slow the same from cell_srrv at 1.8 V. The write is that of read_timing, a full-swing write of 1 through the slice's mux and write driver into a cell holding 0 on a 16-cell column, with ``--samples 40`` at sf_cold and fs_hot. write_ns is the time from the word line's rise to the flip of the cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_snm (mV)
     - retention_slow (V)
     - lowest retention sample (V)
     - write_ns over 40 seeds
   * - tt
     - 454.4
     - 0.847
     - 0.888
     -
   * - ss_cold
     - 476.1
     - 1.069
     - 1.166
     -
   * - ff_hot
     - 417.0
     - 1.268
     - 1.282
     -
   * - sf_cold
     - 411.9
     - 1.084
     - 1.185
     - 0.719 to 0.773
   * - fs_hot
     - 474.9
     - 1.226
     - 1.240
     - 1.133 to 1.222

The first cut had 327 mV of read_snm at its worst corner and 0.538 V of retention_slow at ss_cold. The long pass gate raises both, because the read disturb and the retention ramp both pit the pass gate against the pull-down.

The current was cut by the pass gate's length and not by an underdriven read word line, because a longer channel keeps the cell's corner spread. A DC operating point of the first-cut cell with its word line at 0.6 VDD, run outside the project's benches, gave 33.4 uA at tt but 11.3 uA at ss_cold, 12.4 uA at fs_hot and 63.1 uA at ff_hot, a spread of 5.6. The long pass gate gives 18.9 to 38.5 uA, a spread of 2.0 (cell_read_ua below). Its cost is the gate capacitance on the word line, which is counted in the decoder's energy below.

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

The timer sits between the phase drivers and the decoder, which has no enable inverter of its own. When wl_en rises, its nand pulls wl_en_n low and the addressed word line rises. In the same edge a dummy row, a quarter-size copy of the decoder's nor, buffer and driver, raises the dummy word line onto four replica cells. Each replica cell is the bitcell's pass gate and pull-down with the 0 node held low. The replica bitline carries sixteen cells and is precharged while the dummy row is off. Four cells discharge it, so it falls about four times faster than a read bitline, and once it passes the trip point of the nand, wl_en_n rises and the word line falls. The stop path is that nand, the row nor, the row buffer and the row driver.

The dummy word line follows wl_en and not the gated enable, so the replica bitline keeps falling after the stop and the word line cannot start again before wl_en falls. In a write, wde keeps the dummy word line low and the replica bitline stays precharged. wde and wl_en leave the phase drivers on the same edge through chains of equal length. At ff_hot the replica bitline fell no lower than 1.958 V of 1.98 V in the write frame (write_rbl_min_v), so wde arrives before the dummy row can move it.

Choice of the replica
---------------------

A delay chain of five inverters in place of the replica was tuned to the same split at tt (channel lengths 0.3 um for the nmos and 0.4 um for the pmos) and run against the replica with the same nand and decoder. Each figure is normal_split_mv from ``signoff sim signoff/fagus.toml read_timing --corner CORNER --samples 0``.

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
     - 2.181
     - 2.613
     - 3.552
     - 17, 98, 174, 233, 202
     - 202.1
     - 231.0
     - 35.4
   * - ss_cold
     - 2.514
     - 3.136
     - 3.583
     - 6, 74, 141, 265, 250
     - 249.2
     - 271.1
     - 29.4
   * - ff_hot
     - 2.018
     - 2.372
     - 3.536
     - 28, 115, 201, 192, 185
     - 183.0
     - 221.1
     - 38.5
   * - sf_cold
     - 2.391
     - 2.904
     - 3.572
     - 16, 100, 188, 354, 247
     - 246.1
     - 272.7
     - 38.0
   * - fs_hot
     - 2.351
     - 2.953
     - 3.572
     - -4, 37, 76, 150, 156
     - 155.4
     - 179.7
     - 18.9

The split rises while the word line is open, and part of it is then shared with the data line and the coupling caps through the mux, so it settles lower. Note that at sf_cold the bitline split peaks near 354 mV and settles at 246 mV before sense enable. The offset benches should apply the settled value from the word line's fall to sense enable.

With mismatch, ``signoff sim signoff/fagus.toml read_timing --corner CORNER --samples 20`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest split of 20 seeds (mV)
     - Highest (mV)
     - Sigma (mV)
   * - ss_cold
     - 207.9
     - 249.5
     - 10.7
   * - sf_cold
     - 192.4
     - 238.4
     - 12.2
   * - ff_hot
     - 173.9
     - 197.1
     - 6.0
   * - tt
     - 191.7
     - 219.0
     - 7.0

Energy
------

read_timing puts the decoder, the timer and the slice's precharge on supplies of their own and integrates each over the 8 ns read frame. At tt the decoder drew 412 fJ, the timer 388 fJ and the precharge of the one read column 15 fJ. Sixteen columns at that rate come to about 0.25 pJ, under the 0.4 pJ budget line for bitlines, data lines and precharge. The decoder and timer together come to about 0.8 pJ against their 0.3 pJ line, which is not met. Most of the decoder's share charges the word line, whose 16 long pass gates have about eight times the gate area of the first cut's. The timer's share is its enable line to the 16 row nors, the dummy word line and the full swing of the replica bitline.

The whole macro with this cell and timer, ``signoff sim signoff/fagus.toml macro_pattern --corner tt``, read all 512 bits correctly with access_ns = 3.92 and printed energy_pj = 5.14, against 5.58 pJ for the first cut. The other corners of macro_pattern were not run with this cell.
