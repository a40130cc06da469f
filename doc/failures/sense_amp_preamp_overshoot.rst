Sense amplifier: preamplifier outputs kicked above the supply
==============================================================

A copy of the slice_read deck with the amplifier's inner nodes saved was run by
ngspice on the kit's tt models, mismatch on with seed 1. When sense enable
fell, both preamplifier outputs rose to 2.262 V, 0.46 V above the 1.8 V
supply, and decayed through the load resistors over about a nanosecond. That
forward-biases the drain junctions of the PMOS auto-zero switches on every
read.

The preamplifier tail had been off since the decision, so the outputs had
already been pulled up to the supply through the load resistors. The StrongARM
reset then lifted the sources and drains of its input pair from 0 V to between
1.2 and 1.8 V, and the channel charge of that pair, whose gates sat at the
supply, went onto the outputs with only the load resistors to take it away.

A first fix reset the StrongARM from the tail latch through three inverters
while the preamplifier tail still turned off on the decision. The same run gave
1.945 V, because the outputs had risen for 250 ps before the reset came. The
StrongARM foot, its four new reset devices and the preamplifier tail switch now
share one signal, sa_en, the inverse of the tail latch's tail_off. The
StrongARM resets while the outputs still sit at their operating point, and the
kick relaxes towards the supply from below. The same run then gave 1.8009 V.

slice_read now prints the largest excursion over both read frames as
preamp_overshoot_v, held by the project row preamp_overshoot at 0.2 V. The
largest value of 40 seeds from ``signoff sim signoff/fagus.toml slice_read
--corner C``, with the first cut's cells under the new deck and then with the
cells of the fix:

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut
     - With the fix
   * - tt
     - 0.471 V
     - 0.046 V
   * - ss_cold
     - 0.344 V
     - 0.131 V
   * - ff_hot
     - 0.453 V
     - 0.004 V
   * - sf_cold
     - 0.381 V
     - 0.116 V
   * - fs_hot
     - 0.343 V
     - 0.048 V

What is left at the cold corners is the same kick, now from the 4 um
StrongARM pair, landing on an operating point only about 0.35 V below the
1.62 V supply. The amplifier of the later read-energy round gave at most
0.053 V (ss_cold, sample 35) in the CI run of commit 94373cd.

Mismatch draws follow the device list
-------------------------------------

The first version of the fix placed its new devices in the middle of the
subcircuit. ``signoff sim signoff/fagus.toml sa_offset --corner tt`` then gave
a sigma of 3.25 mV against the first cut's 2.69 mV, which looked like a cost of
the fix. It was not. The kit draws each device's mismatch in netlist order, so
every device after the new ones had a new draw. With the new devices at the end
of the subcircuit, 12 seeds gave offsets within 0.36 mV of the first cut's, seed
for seed. New devices are therefore appended, and sa_offset places the bias
after the amplifier, so that a change in either block leaves the other's draws
alone and a cut can be compared with the last one seed for seed.
