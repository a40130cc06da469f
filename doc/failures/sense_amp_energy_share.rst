Sense amplifier: read energy over its share
===========================================

After the tail cut, ``signoff sim signoff/fagus.toml macro_pattern --corner
tt`` gave energy_slice_pj = 2.037 pJ for the four slices' amplifier pins,
against a share of 1.50 pJ in a read energy of about 3.3 pJ. One slice's
amplifier took about 510 fJ of each read.

Change
------

The tail latch, a three-input and a two-input NOR, and the inverter that
drove sa_en from it were replaced by a single node. A PMOS on the auto-zero
gate sets sa_en when the switches close, either decision buffer pulls it low,
and a weak keeper holds it between those events. The keeper's low side runs
through an NMOS on the auto-zero gate, so the pull-up never fights it. The
other sizes were cut as below.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - tail at tt (loads, reference resistor)
     - 22 uA (l=41, l=183)
     - 17 uA (l=55, l=245)
   * - auto-zero switches and their replicas in sa_loop
     - 2 um
     - 1.5 um
   * - coupling capacitors
     - 43 fF (4.45 um)
     - 38 fF (4.16 um)
   * - StrongARM input pair
     - 4 um by 0.3 um
     - 3.75 um by 0.4 um
   * - tail switch (xfoot), StrongARM foot (xsaf)
     - 4 um, 4 um
     - 1 um, 2 um
   * - decision resets on sa_en
     - 0.5 um
     - 0.42 um
   * - output latch, PMOS of its input inverters
     - 0.84 um
     - 0.42 um
   * - auto-zero gate driver
     - 1 um and 2 um
     - 0.75 um and 1.5 um

The load ratio to the reference is kept, so the auto-zero point does not move.
The longer StrongARM pair holds the offset, since its mismatch is the largest
term left after auto-zero. The coupling capacitors came down with the switches
because the loop would not settle in time otherwise. With everything else as
above and 43 fF capacitors, ``signoff sim CONFIG sa_loop --corner
ss_cold,sf_cold`` gave az_settle_ns of 2.108 and 1.990, against the 2 ns of
the auto-zero period.

slice_read now starts the output latch at 0, so that both of its reads move q
as consecutive reads of the serpentine march do. Before, the latch took its
state from the operating point, and the deck gave 500 fJ for the old cells.
The before column of slice_read is the old cells under the present deck.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure (command, corner)
     - Before
     - After
   * - energy_slice_pj (macro_pattern, tt)
     - 2.037 pJ
     - 1.463 pJ
   * - energy_bias_pj (macro_pattern, tt)
     - 0.083 pJ
     - 0.063 pJ
   * - energy_pj (macro_pattern, tt)
     - 4.358 pJ
     - 3.757 pJ
   * - access_ns (macro_pattern, tt and ss_cold)
     -
     - 3.9445 ns and 4.1919 ns
   * - amp_energy_fj (slice_read, tt, mean of seeds 1 to 8)
     - 517.2 fJ
     - 371.8 fJ
   * - amp_energy_fj (slice_read, tt, mean of 40 seeds)
     -
     - 373.0 fJ
   * - bias_energy_fj (slice_read, tt, mean of 40 seeds)
     - 83 fJ
     - 63.1 fJ

The offset sigma over 40 seeds (``signoff sim signoff/fagus.toml sa_offset
--corner C --samples 40``) did not grow at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
     - tail_ua after
   * - tt
     - 1.99 mV
     - 1.95 mV
     - 15.2 to 19.0
   * - ss_cold
     - 1.99 mV
     - 1.97 mV
     - 11.1 to 14.2
   * - ff_hot
     - 2.13 mV
     - 2.04 mV
     - 21.3 to 25.3
   * - sf_cold
     - 1.89 mV
     - 1.88 mV
     - 11.1 to 14.5
   * - fs_hot
     - 2.69 mV
     - 2.58 mV
     - 14.6 to 17.5

The lower tail costs noise and wake time. ``signoff sim signoff/fagus.toml
sa_loop --corner C`` gave az_settle_ns of 1.89 at ss_cold and 1.77 at sf_cold
(1.96 and 1.86 before, with the 2 um switches), wake_ns up to 29.9 against the
48 ns that the sequencer waits (24.4 before), and noise_estimate_uv of 1126 at
tt and 1400 at ff_hot (1069 and 1320 before).

Sense-enable resets
-------------------

The decision resets on sa_en are off from the start of auto-zero, when sa_en
rises, so only the four resets on sae hold the StrongARM nodes until sense
enable. A copy of the configuration whose sae resets had their gates tied to
vdd, with the devices left in place so that every mismatch draw stayed the
same, gave an offset sigma of 6.00 mV at tt and 2.92 mV at fs_hot over 12
seeds (``signoff sim CONFIG sa_offset --corner tt,fs_hot --samples 12``),
against 2.04 mV and 2.69 mV for the same seeds with them. Without them the
nodes float for about 4 ns while the StrongARM pair's gates settle in
auto-zero, so the sae resets stay.

Rows
----

With the present cells, slice_read with 40 seeds at every corner gave no read
error, a largest read_split of 24.15 mV and a largest preamp_overshoot of
0.062 V (ss_cold). slice_wake gave wake_errors = 0 over 40 seeds at ss_cold and
at sf_cold. phase_timing, read_timing (normal_split, 20 seeds at ss_cold,
sf_cold and ff_hot, least 152.9 mV) and macro_pattern (512 correct bits at tt
and ss_cold) held their rows.
