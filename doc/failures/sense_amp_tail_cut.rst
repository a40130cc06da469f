Sense amplifier: tail cut to two thirds
=======================================

The tail was cut from 36.4 uA to about 22 uA at tt, and the auto-zero boost was
removed, to bring the amplifier towards its share of the read energy. The runs
below were made in copies of the tree, each compared seed for seed with the
first cut's circuit whose boost group had been moved to the end of the
subcircuit, so that both drew the same mismatch for every other device (design-
failure note 'Sense amplifier: preamplifier outputs kicked above the supply').
That reference gave an offset sigma of 2.87 mV at tt and 3.85 mV at fs_hot over
12 seeds (``signoff sim signoff/fagus.toml sa_offset --corner tt --samples
12``).

Wide pair alone
---------------

Doubling the preamplifier pair to 4 um keeps its gm at two thirds of the
current. The unboosted switches (2 um), the 3 um plate equalizer and the tail
switch above the tail left the offset as it was (2.73 mV at tt). With the pair
at 4 um and the tail at about 30 uA the same run gave 3.01 mV, although the
preamplifier gain had risen. Coupling capacitors of 50 fF in place of 40 fF
brought it to 2.83 mV, which points at the coupling divider that the wider
pair's gate capacitance lowers. A 4 um StrongARM pair brought it to 2.27 mV,
since that pair's offset is the largest term left after auto-zero.

The StrongARM pair was doubled and the load resistors lengthened from l=29 to
l=41, with the coupling capacitors kept at 40 fF so that the loop still settles
within the period. At a tail of about 22 uA the same 12 seeds then gave
2.24 mV at tt and 2.99 mV at fs_hot.

Reference current
-----------------

A reference diode at 2.9 uA feeding eight tail fingers, with the load
resistors at l=37, was tried so that the reference would cost less. The fingers
turning on at auto-zero kick vbias up by about 16 mV, and the small diode
current under about 120 fF of tail gates took several nanoseconds to bring it
back. ``signoff sim signoff/fagus.toml sa_loop
--corner sf_cold --samples 12`` gave az_settle_ns up to 3.26, because the stored
difference crept by 0.17 mV as vbias recovered, and wake_ns of 51 to 54 against
the 48 ns that the sequencer waits. With four fingers and the diode at about
5.8 uA the same run gave az_settle_ns of 1.65 to 2.13 and wake_ns of 23 to 26.

Energy left over budget
-----------------------

``signoff sim signoff/fagus.toml slice_read --corner tt`` gives, as the mean of
40 seeds, 500 fJ per read frame from one slice's amplifier pin and 83 fJ from
the bias, against 693 fJ and 126 fJ for the first cut's cells under the same
deck. Four slices and the bias come to 2.08 pJ against 2.90 pJ.

A copy of that deck with the amplifier's device groups on supplies of their
own, run by ngspice at tt with mismatch seed 1 over the first read frame,
splits one slice's energy as follows. The budget lines count four slices and
the bias.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut
     - Present
     - Budget line, four slices
   * - preamplifier tail, through the loads
     - 276 fJ
     - 190 fJ
     - 0.8 pJ with the bias (present: 0.84 pJ)
   * - auto-zero switch drive and boost
     - 224 fJ
     - 50 fJ
     - 0.3 pJ (present: 0.20 pJ)
   * - StrongARM resets and cross-coupled PMOS
     - 67 fJ
     - 94 fJ
     - 0.35 pJ for these three rows (present: 0.84 pJ)
   * - decision buffers, output latch and driver
     - 25 fJ
     - 25 fJ
     -
   * - tail latch and amplifier enable
     - 51 fJ
     - 91 fJ
     -

The tail line misses by about 5% and the latch lines by more than twice. The
4 um StrongARM pair, which holds the offset, and the enable that drives both
feet and the decision resets cost about 70 fJ a slice over the first cut.
