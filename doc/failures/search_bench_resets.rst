Search benches: the netlist expanded again at every step
=========================================================

The CI runs of commits a7e0b64 and f8a749e spent 72.9 core-minutes in
slice_read and 28.1 in sa_offset, against plan lines of 42 and 28, and CI ran
past 30 minutes. ngspice's ``rusage all`` in a nominal slice_read run at tt
showed about 4 s of subcircuit and parameter expansion to load the deck, and
about 2 s more at every ``reset``, against about 4.5 s of transient analysis
a pass. Both searches set their trial value with ``alterparam`` and a
``reset``, which expands the whole netlist again with the kit's mismatch
parameters. The die is kept, but the time is spent. sa_offset's eighteen
transients of 13.2 ns take about 0.4 s each, so its resets held most of a run.

slice_read also took three passes at every corner in the CI run of 0a5b7fc
(but seven of 40 seeds at fs_hot, which took one), because its first step was a fixed 0.15 V
on the pulse height before the secant could start.

Fix
---

- slice_read alters the word line's PWL source in place (``alter @vwl[pwl]``)
  and sa_offset alters the gains of its four cell current sources
  (``alter @fcell[gain]`` and the others) and, for the search with auto-zero
  held open, the auto-zero source. Neither resets between steps. sa_offset
  still resets once, after the auto-zero point is stored, because the inputs'
  initial condition and the threshold replica take it from a parameter.
  slice_offset and the auto-zero fault use sa_offset's deck and gain the same.
- slice_read starts at 0.95 V, the middle of the converged heights (0.895 V
  at sf_cold to 1.003 V at fs_hot), and takes its first step from a slope of
  sqrt(split) against height that follows the temperature. The slope was
  0.38 per volt at 27 C, 0.45 to 0.48 at -40 C and 0.30 to 0.32 at 125 C in
  the CI run of 0a5b7fc. The tolerance on the split is unchanged.

Runs
----

Old and new decks were run side by side on the same loaded machine with
``/usr/bin/time``, so that both saw the same load:

.. list-table::
   :header-rows: 1

   * - Deck, tt, nominal
     - Old, user s
     - New, user s
     - Figures
   * - slice_read
     - 32.9 (3 passes)
     - 22.1 (2 passes)
     - split_mv 23.86 and 23.99, amp_energy_fj 561.99 and 561.97
   * - sa_offset
     - 14.1
     - 7.4
     - offset_mv 0.06376 both, raw_offset_mv 0.015125 and 0.015219

``signoff sim signoff/fagus.toml slice_read --corner C --samples 4 -j 2`` at
fs_hot, sf_cold and ss_cold took two passes in every one of the twelve runs,
with no read error and splits of 23.87 to 24.19 mV.
``signoff sim signoff/sense_slice.toml slice_offset --corner tt`` printed the
same nominal offsets as before (-1.238 mV extracted, 0.023 mV schematic).
