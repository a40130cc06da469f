Phase driver energy
===================

The first-cut phase drivers took about 1.15 pJ of each read against the
plan's 0.6 pJ line for the phase drivers, column selects and isolation. Their
final stages had been sized from estimated loads (40 fF for az_n, 80 fF for
pre_n, 30 fF for each select) and several ran at a fanout of two or less.

Loads
-----

Every output was measured at tt in a scratch deck, not committed, that
replaced the phase drivers in fagus_core by zero-volt sources from ideal
steps and integrated the charge of one full rise. The charge divided by the
supply gives these loads.

.. list-table::
   :header-rows: 1

   * - Net
     - Load at tt
     - Switches in a read
   * - pre_n
     - 99 fF
     - yes
   * - sae
     - 40 fF
     - yes
   * - az_n
     - 27 fF
     - yes
   * - sel (each)
     - 24 fF
     - one rises, one falls
   * - sel_n (each)
     - 21 fF
     - one rises, one falls
   * - wl_en
     - 14 fF
     - yes
   * - row (each)
     - 10 fF
     - when the row changes
   * - wde
     - 48 fF
     - writes only
   * - iso
     - 44 fF
     - writes only
   * - wdata (each)
     - 11 fF
     - writes only

A read that changes its column and one row bit charges about 234 fF, or
0.76 pJ at 1.8 V, before the drivers' own gates and junctions. The loads
alone are above the 0.6 pJ line, and pre_n, the gates of 48 precharge
devices and their wire, is 0.32 pJ of it. The line cannot be met by the
drivers. It needs smaller precharge devices or fewer of them switched in a
read.

Change
------

Each final stage was sized to its measured load at a fanout of about three,
and the taper before it with it: az_n from 4/9 um to 2/4 um, iso from 4/9 um
to 3/6.5 um, pre_n from 5/11 um to 4/9 um with its middle stages at a taper
of three, wl_en from 1.6/3.5 um to 0.8/1.8 um, each sel from 1.6/3.5 um to
1.2/2.7 um and each sel_n from 2/4.5 um to 1/2.4 um. The sense-enable output
nmos went from 5 um to 2 um and its first stage pmos from 2 um to 1 um,
since the falling edge has 2 ns. The lighter first stage trips earlier on the
rising edge, so the sae pull-up came down from 16 um to 10 um with the rising
delay still below the first cut's at ss_cold. wde keeps its final stage at a
fanout of six and its fifth stage went to the minimum, so that it still
rises after the precharge release. Every PMOS keeps its length (0.2 um, the
sae pull-up 0.18 um), so the leakage at ff_hot described in the note Phase
drivers does not return.

phase_timing drives the phase drivers on the whole core from the sequencer's
output edges (100 ps through 1k), one read frame and one write frame, and
prints each delay from the sequencer output at half supply to the phase net
at half supply. ``signoff sim signoff/fagus.toml phase_timing --corner C``,
before and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, first cut
     - ss_cold, resized
     - ff_hot, first cut
     - ff_hot, resized
   * - az_n rise, auto-zero released (ns)
     - 0.188
     - 0.243
     - 0.117
     - 0.133
   * - pre_n rise, precharge released (ns)
     - 0.418
     - 0.458
     - 0.225
     - 0.240
   * - word line rise (ns)
     - 0.867
     - 0.926
     - 0.459
     - 0.474
   * - sel rise (ns)
     - 0.228
     - 0.235
     - 0.125
     - 0.124
   * - sel_n fall (ns)
     - 0.261
     - 0.259
     - 0.150
     - 0.154
   * - sae rise (ns)
     - 0.128
     - 0.119
     - 0.084
     - 0.072
   * - sae fall (ns)
     - 0.343
     - 0.449
     - 0.181
     - 0.240
   * - pre_n fall, precharge restarts (ns)
     - 0.360
     - 0.393
     - 0.217
     - 0.228
   * - az_n fall, auto-zero closes (ns)
     - 0.260
     - 0.255
     - 0.136
     - 0.140
   * - iso rise (ns)
     - 0.217
     - 0.248
     - 0.133
     - 0.145
   * - wde rise (ns)
     - 0.531
     - 0.539
     - 0.284
     - 0.286
   * - iso fall (ns)
     - 0.270
     - 0.269
     - 0.147
     - 0.153
   * - read_order_ps, least gap
     - 229.8
     - 214.8
     - 107.7
     - 106.6
   * - write_order_ps, least gap
     - 112.5
     - 80.7
     - 59.2
     - 46.5
   * - phase_read_pj, read frame
     - 1.088
     - 0.917
     - 1.853
     - 1.544

The read frame of phase_timing changes its column and a row bit, so its
energy is above the pattern's average. At tt it went from 1.419 pJ to
1.199 pJ, the sense-enable rise from 0.100 ns to 0.088 ns and the least read
and write gaps from 144.8 ps and 75.6 ps to 141.9 ps and 56.5 ps. At sf_cold
and fs_hot the resized drivers gave read gaps of 226.5 ps and 147.5 ps,
write gaps of 70.3 ps and 71.2 ps, and sae rises of 0.111 ns and 0.103 ns.
The write gap is the least at every corner, between the precharge release
and wde.

Result
------

On the whole pattern at tt (``signoff sim signoff/fagus.toml macro_pattern
--corner tt``, with the first-cut drivers in a copy of the configuration for
the first figure) energy_phase_pj went from 1.3335 pJ to 1.1206 pJ and
energy_pj from 5.6167 pJ to 5.3945 pJ, with 512 correct bits in both. The
worst access moved from 3.8899 ns to 3.9058 ns, and at ss_cold it was
4.0810 ns. The first-cut figure is higher than the 1.15 pJ that the plan
quotes because every block now has its own supply.

The phase drivers still miss their 0.6 pJ line by about 0.5 pJ. The best
figure is this 1.12 pJ, and the reason is the loads above, which the drivers
cannot change. standby_ua at ff_hot stayed at 21.67 uA.

Loads cut
---------

The resized drivers left energy_phase_pj at 1.097 pJ on the pattern at tt
against the 0.75 pJ that the phase drivers may take of a 3.3 pJ read. The
cut was then made in the loads, and the stages before them followed.

Column selects. A read near the supply passes through the mux pmos alone, so
the nmos select of a column is raised only while iso is high. Each sel input
stage became a nand of sel_in and iso_in, with iso next to the output so
that a read's select edge moves almost no charge. A read that changes its
column now switches two sel_n lines and no sel line. The sel and sel_n
loads are unchanged. The sel_n output stage went from 1/2.4 um to 0.8/1.8 um
and its middle stage from 0.42/1 um to 0.42/0.6 um.

Precharge. The pull-ups went from 1.5 um to 0.6 um and the equalizer from
1.0 um to 0.42 um, which takes pre_n from 99 fF to about 58 fF (26 um of
gates and 30 fF of estimated wire). A read leaves 0.2 to 0.3 V on the
bitlines, and the half-selected columns of a written row fall to about 0 V,
which 0.6 um still restores in the 2 ns before auto-zero at ss_cold. The
written column and the data lines are restored by a pulse in the write
driver instead. From the fall of wde, three inverters at l = 1 um hold a
nand low for 1.0 ns at ff_hot to 1.7 ns at ss_cold, and that pulse turns on
a 1 um pmos from each data line to the supply. wde is low in every read, so
the pulse never fires there. Its devices are at the end of write_driver, so
that the mismatch draw of every other device is unchanged. The pre_n driver
went to 1.4/3.2 um with its third stage at the minimum.

Other stages. The auto-zero output stage went from 2/4 um to 1.5/3 um, the
sense-enable pull-up from 10 um to 7 um and its pull-down from 2 um to
1.2 um, the row outputs from 0.6/1.4 um to 0.42/1 um, and the five delay
stages of wl_en to 0.42 um pmos, which leaves the rising delay as it was and
slows only the write's word-line fall. The wde output stage went from
1.2/2.6 um to 0.9/2.0 um, so that wde still rises after the slower
precharge release. Every PMOS keeps its length.

Results
-------

``signoff sim signoff/fagus.toml phase_timing --corner C`` with the final
drivers:

.. list-table::
   :header-rows: 1

   * - Corner
     - read_order_ps
     - write_order_ps
     - sae_rise_ns
     - phase_read_pj
     - read_sel_mv
   * - tt
     - 163.1
     - 91.4
     - 0.091
     - 0.795
     - 1.97
   * - ss_cold
     - 257.6
     - 114.6
     - 0.127
     - 0.632
     - 1.15
   * - ff_hot
     - 119.3
     - 77.2
     - 0.071
     - 1.004
     - 2.89
   * - sf_cold
     - 243.6
     - 140.8
     - 0.121
     - 0.610
     - 0.99
   * - fs_hot
     - 182.7
     - 86.2
     - 0.103
     - 0.669
     - 2.36

The same read frame took 1.174 pJ at tt with the drivers of the resized cut.
read_sel_mv is the highest voltage on the nmos selects through the read
frame, and write_select_ps, at least 189 ps (ff_hot), is the lead of a
write's nmos select on wde. The row read_select_off holds the first below
100 mV and the row write_select_order holds the second above 0.

On the pattern at tt (``signoff sim signoff/fagus.toml macro_pattern --corner
tt``) energy_phase_pj went from 1.097 pJ to 0.743 pJ and energy_pj from
4.358 pJ to 3.997 pJ, with 512 correct bits and an access of 3.938 ns.
energy_precharge_pj stayed at 0.315 pJ. At ss_cold the same bench gave 512
correct bits and an access of 4.182 ns.

The slower wde and the lighter wl_en chain move the write's replica
bitline. ``signoff sim signoff/fagus.toml read_timing --corner ff_hot
--samples 0`` gave write_rbl_min_v = 1.911 V of 1.98 V, where the resized
cut's figure was 1.958 V, and 1.599 V of 1.62 V at fs_hot. The replica
bitline is still far above the nand's trip point.

Slice checks
------------

``signoff sim signoff/fagus.toml slice_read --corner C`` with its 40 seeds
gave no read error at any of the five corners, read_split from 23.85 to
24.79 mV and preamp_overshoot at most 0.132 V (ss_cold). That bench still
drives the nmos selects high through the read frames. A copy of it under
build/, not committed, with the nmos selects high only while iso is high,
gave no read error over 40 seeds at ss_cold (read_split at most 24.07 mV)
and over 10 seeds at fs_hot and sf_cold. It was not run at tt or ff_hot.
read_timing and macro_pattern drive the selects from the phase drivers, so
their reads pass through the pmos alone. ``signoff sim signoff/fagus.toml
read_timing --corner C`` with 20 seeds gave a least normal_split of
184.9 mV at ss_cold, 155.0 mV at sf_cold and 146.6 mV at ff_hot. Its least
write_rbl_min_v at ff_hot over those seeds was 1.670 V.

sa_offset applies a full-swing write of the same bit before the frame, so
it shows a restore that is too slow. ``signoff sim signoff/fagus.toml
sa_offset --corner C``, 40 seeds, sigma of the offset in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - resized cut
     - loads cut
   * - tt
     - 1.987
     - 2.057
   * - ss_cold
     - 1.986
     - 2.071
   * - ff_hot
     - 2.129
     - 2.173
   * - sf_cold
     - 1.891
     - 1.964
   * - fs_hot
     - 2.686
     - 2.770

The sigma rose by 0.04 to 0.09 mV at every corner, on the same seeds, while
the offset before compensation stayed between 8.86 and 9.32 mV. The rise
was not traced to its cause in this round. The smaller pull-ups and the
recovery pulse leave a few mV on the data lines when auto-zero closes in
a scratch restore deck (not committed), so the restore is the first
suspect, and pull-ups of 0.8 um are the first thing to try.

``signoff sim signoff/fagus.toml macro_standby --corner ff_hot`` gave
standby_ua = 6.395, where the tree before these changes gave 6.769.

Benches after the merge
-----------------------

slice_read, sa_offset and slice_wake now raise an nmos select only while iso
is high, as the phase drivers do, so their reads pass through the pmos alone.
With the sense amplifier's enable keeper and 17 uA tail merged beside these
drivers, ``signoff sim signoff/fagus.toml slice_read --corner C`` with 40
seeds gave no read error at any of the five corners, read_split from 23.40
to 24.00 mV and preamp_overshoot at most 0.053 V (ss_cold), and sa_offset
with 40 seeds gave sigmas of 1.93, 1.95, 2.02, 1.87 and 2.56 mV at tt,
ss_cold, ff_hot, sf_cold and fs_hot.

Open items
----------

The phase drivers now take 0.743 pJ of a read at tt. Most of what is left is
in the loads. Of the 40 fF on sae, 20 fF is estimated wire and about 14 fF
is the gates of the amplifiers' four sense-enable reset pmos each, which the
amplifier's own reset on its decision could replace if that reset were held
until sense enable rises. The estimated wires are 20 fF on az_n, 30 fF on
pre_n and 15 fF on each select, and the drawn slice will settle them.
