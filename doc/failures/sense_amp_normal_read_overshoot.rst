Sense amplifier: high preamplifier output kicked above the supply on a normal read
==================================================================================

The project row preamp_overshoot was taken on slice_read's 25 mV reads only,
where it gave at most 0.053 V. read_timing's normal read now prints the same
figure, preamp_overshoot_v, over its read frame. With the amplifier of commit
9504ebf under that deck, ``signoff sim signoff/fagus.toml read_timing --corner
C --samples 20`` gave the largest values in the table below, against the 0.2 V
limit.

Cause
-----

A copy of the nominal tt deck with the amplifier's inner nodes saved was run
under build/ by ngspice, with signoff's start-up file. The read left 211 mV on
the bitlines, so the preamplifier had steered almost all of its tail to one
side. out_p stood at 1.71 V and out_n at 0.96 V when sense enable rose.

The StrongARM's tail node sa_t fell from 1.1 V to 0.04 V and its inner node
sx_a to 0.06 V, and through the gate of xsa1, which is most of the capacitance
on out_p, they pulled out_p down to 1.12 V. The load resistor refilled out_p
for about 0.25 ns while the latch held its nodes low. sa_en then fell on the
decision, the tail turned off, and the decision resets lifted sx_a to 1.73 V
and sa_t to 1.12 V. That returned the charge that the decision had taken, so
out_p peaked at 1.977 V, 0.177 V above the supply, and decayed through its
load over about a nanosecond.

The charge that the load added while the latch was low is what lands above
the supply. On a 25 mV read both outputs sit near their 1.33 V operating
point and the same charge stays below the supply. On a normal read the high
output's operating point is already within 0.1 V of the supply.

Changes that shorten the low time or shrink the kick left it well above
0.1 V. The same nominal tt run gave:

.. list-table::
   :header-rows: 1

   * - Change
     - preamp_overshoot_v
   * - none
     - 0.177 V
   * - decision resets (xsr5 to xsr8) at 1 um
     - 0.152 V
   * - tail switch on sae, so the tail stays on until sense enable falls
     - 0.157 V
   * - StrongARM input pair at half width (1.9 um)
     - 0.150 V
   * - no inner resets on sa_en (xsr7 and xsr8 removed)
     - 0.106 V

A narrower input pair also takes capacitance off out_p, so the kick hardly
falls, and that pair holds about a quarter of the offset variance.

Fix
---

A PMOS (xeqout) between out_p and out_n, with its gate on sa_en, ties the
preamplifier outputs together from the decision until sa_en rises early in the
next auto-zero period. After the decision the outputs carry nothing that is
used. The charge that the reset returns is shared by both outputs, which meet
near their mean (1.58 V at 14.24 ns in the same run) and relax to the supply
from below. At tt the tie gave 0.0104 V at the minimum width and 0.0095 V at
1 um, so the minimum device was kept, as the lighter load on the outputs and
on sa_en. The 0.01 V that remains is on both tied outputs about 1.3 ns after
sense enable falls, and was not traced.

Largest preamp_overshoot_v of 20 seeds, ``signoff sim signoff/fagus.toml
read_timing --corner C --samples 20``, with the amplifier of commit 9504ebf
before, then with the tie alone, then with the StrongARM's cross-coupled nmos
also at twice their width (note 'StrongARM cross-coupled pair'):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - With the tie
     - With the tie and the wider StrongARM nmos
   * - tt
     - 0.199 V (sample 19)
     - 0.0117 V
     - 0.0119 V
   * - ss_cold
     - 0.193 V (sample 19)
     - 0.0117 V
     - 0.0117 V
   * - ff_hot
     - 0.151 V (sample 11)
     - 0.0112 V
     - 0.0112 V
   * - sf_cold
     - 0.193 V (sample 19)
     - 0.0130 V
     - 0.0130 V
   * - fs_hot
     - 0.143 V (sample 11)
     - 0.0074 V
     - 0.0074 V

The tie acts only after the decision. From sense enable at half supply to q at
half supply, the nominal tt read took 380.8 ps before and 379.7 ps with the
tie. ``signoff sim signoff/fagus.toml sa_loop --corner ss_cold`` gave
az_settle_ns = 1.885 (1.89 in the README), and ``signoff sim
signoff/fagus.toml sa_offset --corner tt --samples 40`` a sigma of 1.69 mV
(1.72 mV in the README). The device is appended to the subcircuit, so every
other device keeps its mismatch draw.

read_timing prints preamp_overshoot_v, and the project row
preamp_overshoot_normal holds it at 0.2 V over 20 seeds at every corner,
beside preamp_overshoot on slice_read. normal_split now runs at the same five
corners with the same seeds. In the runs of the last column, 21 runs a corner
with the nominal one, read_timing took 1.03 to 1.52 core-minutes a corner and
5.82 in all (``python3 -m meas.bench_cpu``), against its line of 6 in the
README's CPU table, and normal_split was 144.6 mV at its lowest (fs_hot,
sample 3).
