StrongARM cross-coupled pair
============================

The cross-coupled NMOS of the StrongARM (xsn1, xsn2) are drawn at W 2 um and
L 0.15 um. At the first size, W 1 um and L 0.15 um, they held 41 to 45 % of
the offset variance left after auto-zero, the largest term at every corner of
the residue study in the README. The kit gives each device a threshold sigma
of 20.4 mV at that size, 11.2 mV at twice the width and 6.2 mV at W 2 um and
L 0.3 um (threshold_sigma in scripts/residue_study.py).

Three sizes were compared. Each carries the preamplifier output tie of the
design-failure note 'Sense amplifier: high preamplifier output kicked above
the supply on a normal read', and they differ only in the two devices, which
keep their place in the subcircuit, so every seed draws the same mismatch for
every other device. The wider sizes were run in scratch copies of the tree
under build/.

Figures
-------

The offset is the sigma of 40 seeds from ``signoff sim signoff/fagus.toml
sa_offset --corner C --samples 40``, and the nominal offset the same bench
with ``--samples 0``. The decision time runs from sense enable at half supply
to q at half supply, in nominal runs of slice_read's two 24 mV reads (a 1,
then a 0) and of read_timing's normal read. Each is a copy of the deck that
signoff wrote with ``--samples 0``, run by ngspice under build/ with signoff's
start-up file. The energy is amp_energy_fj of ``signoff sim
signoff/fagus.toml slice_read --corner C --samples N``, the mean of N seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - W 1, L 0.15
     - W 2, L 0.15
     - W 2, L 0.3
   * - offset after compensation
     - tt
     - 1.69 mV
     - 1.41 mV
     - 1.31 mV
   * - offset after compensation
     - fs_hot
     - 2.39 mV
     - 2.03 mV
     - 2.06 mV
   * - offset after compensation
     - ss_cold
     - 2.16 mV
     - 2.18 mV
     - 3.00 mV
   * - offset after compensation
     - sf_cold
     - 1.81 mV
     - 1.56 mV
     -
   * - nominal offset
     - ss_cold
     - 0.49 mV
     - 0.94 mV
     - 2.73 mV
   * - decision time, 24 mV reads of 1 and 0
     - tt
     - 481 and 432 ps
     - 501 and 459 ps
     - 528 and 481 ps
   * - decision time, 24 mV reads of 1 and 0
     - fs_hot
     - 653 and 582 ps
     - 690 and 601 ps
     - 712 and 638 ps
   * - decision time, 24 mV reads of 1 and 0
     - ss_cold
     - 676 and 616 ps
     - 706 and 653 ps
     - 748 and 690 ps
   * - decision time, normal read
     - tt
     - 380 ps
     - 395 ps
     - 416 ps
   * - decision time, normal read
     - fs_hot
     - 544 ps
     - 561 ps
     - 598 ps
   * - decision time, normal read
     - ss_cold
     - 589 ps
     - 605 ps
     - 643 ps
   * - amp_energy_fj, mean of 40 seeds
     - tt
     - 373.8 fJ
     - 380.7 fJ
     - 386.6 fJ
   * - amp_energy_fj, mean of 20 seeds
     - fs_hot
     - 328.8 fJ
     - 335.2 fJ
     - 340.5 fJ
   * - access_ns, macro_pattern
     - tt
     - 3.93 ns (CI run of commit f062181, before the tie)
     - 3.935 ns
     - 4.001 ns

The offset before compensation (raw_offset_mv) moved by at most 0.13 mV
between the sizes at tt and fs_hot.

If the pair's term in the README's residue table follows its threshold sigma,
the root-sum-square at W 2 um and L 0.15 um comes to 1.44 mV at tt and
2.04 mV at fs_hot, against 1.41 and 2.03 mV over the seeds. At L 0.3 um it
comes to 1.34 and 1.90 mV, against 1.31 and 2.06 mV.

Longer channel
--------------

At W 2 um and L 0.3 um the offset fell most at tt, but at ss_cold it rose from
2.16 to 3.00 mV over the 40 seeds, with three seeds above 10 mV, and the
nominal offset rose to 2.73 mV. sa_offset reads q 0.9 ns after sense enable,
and near the trim point the input is a fraction of a millivolt, so a slower
regeneration leaves the decision unfinished and moves the flip. A copy of the
nominal ss_cold deck that reads q 2 ns later gave -0.11 mV. The four times
larger gate of the longer pair on s_a and s_b slows the regeneration, while
its gm at a given current stays about the same.

Decision
--------

W 2 um at L 0.15 um is kept. Against the first size it cuts the offset by 17 %
at tt, 15 % at fs_hot and 14 % at sf_cold, and leaves ss_cold where it was, so
the worst corner of the four falls from 2.39 to 2.18 mV. It costs 15 to 37 ps
from sense enable to q and about 2 % of the amplifier's read energy.
``signoff sim signoff/fagus.toml macro_pattern --corner tt`` on the final
circuit gave access_ns = 3.935 ns, energy_pj = 3.180 pJ and 512 correct bits,
against 3.93 ns and 3.147 pJ in the CI run of commit f062181. The other
corners of macro_pattern were not run on it, and the longer pair's 4.001 ns
at tt is from the same command on that circuit.

ff_hot was not run with seeds for any size, and the residue study was not
rerun. By the kit's figures the StrongARM input pair (xsa1, xsa2) now holds
the largest term at tt and fs_hot.
