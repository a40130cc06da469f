Release run
===========

``signoff run signoff/fagus.toml --release`` and ``signoff run signoff/sense_slice.toml --release -j 2`` were run once, side by side, on a clean clone of commit 6cd5a45, the commit of the CI run, after ``make all python``. The clone had no copy of the shared folder beside it, so both printed lock as N/A. With --release a pending row excuses nothing, so each row that stands on signoff/pending fails.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks
     - Failed rows
   * - fagus.toml
     - SIGNOFF FAIL
     - spec 29 of 31 rows passed in 1301 s, faults 3 of 3 caught
     - read_energy 3.9641 pJ at tt (at most 3.5), sequencer_setup_slack -0.6603 ns (at least 0)
   * - sense_slice.toml
     - SIGNOFF FAIL
     - drc, lvs and pex passed, spec 3 of 4 rows passed in 326 s, faults 1 of 1 caught
     - slice_offset_band -13.4228 mV at fs_hot (at least -12)

Every other row, stretch rows aside, passed. The three failures are the rows that stand on the pending list, with their causes in the design-failure notes 'Read energy on the extracted slice', 'Sequencer setup slack at ss_n40C_1v60' and 'Slice offset: preamplifier gain lost to the drawn output wiring'.
