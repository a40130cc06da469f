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
