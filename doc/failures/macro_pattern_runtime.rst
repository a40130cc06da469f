Macro pattern run time
======================

First deck
----------

The first macro_pattern deck ran with a 50 ps print step and ngspice's
defaults. ``signoff sim signoff/fagus.toml macro_pattern --corner tt`` stopped at
its 60-minute time-out before the end of the 2.17 us pattern. A copy of the
same deck cut to its first 120 ns, run with ``rusage all``, took 188 s of
transient analysis for 6099 time points, of which 955 were rejected. XSPICE
lowers trtol from 7 to 1 as soon as the netlist holds an A device (the
d_cosim sequencer and its bridges), so the truncation error control of the
2,200 transistors had become seven times tighter than in an analog deck.

The deck then set ``xtrtol=7``, a reltol of 3e-3 and a 100 ps print step. The
same 120 ns took 100 s for 2552 points with 14 rejected. The benches that
resolve a 25 mV split (sa_offset, slice_read, slice_wake) keep the default
tolerances.

Second deck
-----------

That deck still took 38 to 48 CPU minutes a corner in the CI run of commit
1357368, against the 20 minutes that the CI budget gives macro_pattern. It
was studied on a short march, the reset, the six wake frames and the first
five words of the serpentine order written, read and written back, and read
again in reverse (20 requests, 10 reads, 218 ns, with reads on the slices
that the request before wrote and one read right after a write of the same
word), typed out by
``python3 scripts/gen_pattern.py --words 5 build/study/short``. Each study
deck was benches/macro_pattern.sp with its stimulus include pointed at those
files and its option lines replaced, run by ``signoff sim STUDY.toml NAME
--corner tt`` from a configuration that adds the study decks as benches,
with ``rusage all`` at the end. The study configurations and decks were kept
under build/ and are not committed.

On the short march at tt the second deck took 176 s for 4432 accepted points,
38 rejected and 15755 iterations. About 60 % of the time was device loading,
20 % factoring and 7 % solving, at 3.5 iterations a point. The points were
spread by breakpoints: every PULSE and PWL corner of the clock and the host
pins, and every 100 ps edge of the sequencer's output bridges, cut the next
step to a tenth of the last one, and the step then took eight to ten points
to grow back. The clock's eight edges a frame alone accounted for about
half of the 173 points of a frame.

Changes, each measured on the short march at tt (CPU time on three busy
cores varied by about 30 % between identical runs, so iterations are the
firmer figure):

- The host pins, clock included, feed nothing but the sequencer's logic, so
  they now come from a d_source file as digital events
  (benches/macro_pattern_host.txt) and set no analog breakpoints. The
  sequencer sees each clock edge at its exact time instead of at the first
  time point past half supply, about 20 ps later. 12266 iterations.
- A 1 ns step limit on top gave 8750 iterations. Longer steps made the
  co-simulation fail, because d_cosim cannot take back a step that the
  analog side later rejects. When a long step that met a sequencer output
  was rejected, ngspice printed "Error: time reversal ... in Icarus Shim
  VPI". A PWL source with a corner 5 ps ahead of every possible output time
  (1.4 ns after each rising clock edge) keeps that step short, and no run
  since has printed the error.
- ``bypass=1`` cut the load time per iteration by about a quarter.
- ``klu`` cut factoring and solving about fourfold; the run log had shown
  Sparse 1.3 in use.
- ``vntol=1e-4`` and ``abstol=1e-10`` saved another 3 % of iterations.
- A reltol of 3e-3, kept from the first fix, moved the worst access at
  ss_cold by 2.25 % (4.1761 ns against 4.0841 ns) and 2e-3 by 1.7 %, so the
  default of 1e-3 was restored.
- Host pins as smooth tanh edges from B sources, which set no breakpoints,
  were tried first and dropped. The adc bridge then sees each clock edge at
  whatever time point follows it, and with a 1 ns step limit the run printed
  118 time reversal errors.

The reference is the same deck at ngspice's default tolerances (reltol 1e-3,
abstol 1e-12, vntol 1e-6, Sparse, no bypass, the step limited by the 100 ps
print step) with trtol at its analog default of 7 (``set xtrtol=7``). The
XSPICE default of trtol 1 cannot serve as a reference: on the second deck's
stimulus it took 419 s, rejected 1944 points against 8227 accepted and
printed five time reversal errors, which void a run. Its figures (3.8844 ns, 5.6205 pJ) were
still within 0.7 % of the same stimulus at trtol 7. The second deck at its
defaults also printed two time reversal errors at ss_cold.

Both runs below used the first-cut phase drivers.

.. list-table::
   :header-rows: 1

   * - Run
     - Options
     - Corner
     - bits_correct
     - access_ns
     - energy_pj
     - CPU s
     - Accepted
     - Rejected
     - Iterations
   * - reference
     - ``set xtrtol=7``, ``tran 100p STOP``
     - tt
     - 40 of 40
     - 3.8888
     - 5.6058
     - 244.6
     - 3532
     - 431
     - 14816
   * - chosen
     - ``set xtrtol=7``, ``option vntol=1e-4 abstol=1e-10 bypass=1 klu``, ``tran 100p STOP 0 1n``
     - tt
     - 40 of 40
     - 3.8889
     - 5.6040
     - 75.2
     - 2420
     - 448
     - 11493
   * - reference
     - as above
     - ss_cold
     - 40 of 40
     - 4.0841
     - 4.1384
     - 223.3
     - 3372
     - 428
     - 14645
   * - chosen
     - as above
     - ss_cold
     - 40 of 40
     - 4.0830
     - 4.1414
     - 73.1
     - 2415
     - 506
     - 12146

The chosen options keep access_ns within 0.03 % and energy_pj within 0.1 % of
the reference, and every block's energy within 0.3 %. They do not rely on a
smaller bitline swing.

The whole pattern with these options, ``signoff sim signoff/fagus.toml
macro_pattern --corner CORNER``, ran three at a time on three cores while
other runs held most of the machine's other five. The resized phase drivers
were in both runs. With the first-cut drivers the tt run took 14.9 CPU
minutes and gave 512 bits, 3.8899 ns and 5.6167 pJ.

.. list-table::
   :header-rows: 1

   * - Corner
     - bits_correct
     - access_ns
     - energy_pj
     - cpu_minutes
     - Accepted
     - Rejected
     - Iterations
   * - tt
     - 512
     - 3.9058
     - 5.3945
     - 14.6
     - 28364
     - 5322
     - 136715
   * - ss_cold
     - 512
     - 4.0810
     - 3.9775
     - 14.4
     - 28141
     - 5572
     - 140865

The same deck took 47.0 and 47.7 CPU minutes at these corners in the CI run
of commit 1357368, with five macro runs beside the short benches on eight
cores, so CI's own figure will be higher than these. No run printed a time
reversal.

Final circuit
-------------

After the read timer, the sense amplifier's enable keeper and the resized
phase drivers were merged, ``make runtime-study CORNER=tt`` (the same short
march, both decks through ``signoff sim`` on two cores) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - bits_correct
     - access_ns
     - energy_pj
     - CPU s
     - Accepted
     - Rejected
     - Iterations
   * - reference
     - 40 of 40
     - 3.9267
     - 3.1278
     - 148.6
     - 3335
     - 383
     - 14045
   * - chosen
     - 40 of 40
     - 3.9270
     - 3.1237
     - 52.5
     - 2250
     - 418
     - 11128

access_ns moved by +0.008 % and energy_pj by -0.13 %. The whole pattern at
tt and ss_cold, ``signoff sim signoff/fagus.toml macro_pattern --corner
tt,ss_cold`` on two cores, took 14.0 and 14.4 CPU minutes. The smaller
bitline swing did not shorten the run much, because the time points are set
by the clock's and the phases' edges and not by the bitlines.
