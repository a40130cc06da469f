Sequencer testbench
===================

seq_bench is a self-checking testbench of the sequencer (fagus_seq) in Icarus, with the real-number model of the core (fagus_model) on its phase outputs. A host issues requests by RDY alone, and a reference of the frame, kept in the testbench, predicts every sequencer output in every clock period. The testbench prints failures for the locked row sequencer_bench and reset_unknowns for the locked row sequencer_reset. It is a command bench of signoff/fagus.toml with no corners, so it runs once, and ``make seq-bench-run`` runs it the same way.

Host
----

The clock has a 2 ns period and its first rising edge at 1 ns. The host acts 0.5 ns after each rising edge, as in the macro bench. Before each request it lets a random number of ready periods pass, and then holds CEN_N low for the one period of RDY that ends at the edge able to take the request. A, D and WEN_N carry random values whenever CEN_N is high, so a design that reads them outside the sampling edge fails. SLP and RST_N move 0.55 to 1.85 ns after a rising edge, on a 0.1 ns grid, so they never meet a clock edge or a check.

The draws come from $random with the fixed seed 1729, and every run issues 4000 requests.

.. list-table::
   :header-rows: 1

   * - Draw
     - Odds
   * - idle gap before a request, in ready periods
     - none 45%, 1 to 3 40%, 4 to 15 15%
   * - kind of request
     - write 45%, read of the last word written 25%, read of another written word 30%
   * - SLP raised with the request (SLP wins, so the request is dropped), held 2 to 21 periods
     - 1%
   * - SLP raised 0 to 5 periods after the request edge, held 1 to 40 periods
     - 2.5% of the rest
   * - RST_N low 0 to 3 periods after the request edge, in the frame, held 1 to 3 periods
     - 0.6% of the rest

Reads go only to words whose content is known, so every read is checked unless a reset cuts it.

Reference frame
---------------

The reference follows the frame's definition alone. The reset synchroniser holds the registers for two edges after RST_N rises, and the third edge is a wake edge, as is the first edge that sees SLP low during sleep. Frame boundaries fall on every fourth edge from a wake edge. A request is taken at a boundary 24 edges (six wake frames) or more after the wake edge, when CEN_N is low and SLP is low at that edge. SLP high at a boundary, or at any edge of a frame without an operation, enters sleep, so an operation in flight always finishes its frame. RDY is expected high in exactly the period that ends at a boundary able to take a request, provided SLP was low at the edge that began the period.

Every output is compared in the middle of every period. In a frame that starts at the request edge S, the phase outputs must be as below, and all low in an idle frame.

.. list-table::
   :header-rows: 1

   * - Period
     - Read
     - Write
   * - S to S + 2 ns
     - wl_en, pre_n, az_n high
     - wl_en, pre_n, iso, wde high
   * - S + 2 to S + 4 ns
     - pre_n, az_n, sae high
     - pre_n, iso, wde high
   * - S + 4 to S + 6 ns
     - az_n high
     - iso high
   * - S + 6 to S + 8 ns
     - all low
     - all low

In all four periods of an operation, row must equal A[5:2] and sel the one-hot decode of A[1:0] as sampled at S, and wdata must equal D in a write. bias_en is high except in sleep. During reset the phase outputs and RDY are low and bias_en is high, and in sleep all of them are low.

Scoreboard and reset test
-------------------------

The model takes the sequencer's outputs directly and applies its own clock-to-output delay. In the last period of a read frame (S + 7 ns), Q must equal the word last written to that address. In the last period of a write frame, Q must still hold the last word read. A write cut by a reset makes its word unknown until it is written again, and a read cut by a reset is counted in cut_reads and not checked.

The reset test samples every sequencer output in the middle of each period from the period after the second edge that sees RST_N high, when the synchroniser has released the registers, to the end of the run. Each output that is unknown (x or z) in a period adds one to reset_unknowns. This covers the power-up reset and every reset in a frame.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - failures
     - read_failures + hold_failures + phase_failures + stalls
   * - read_failures
     - reads whose Q differs from the scoreboard
   * - hold_failures
     - writes after which Q no longer holds the last word read
   * - phase_failures
     - outputs that differ from the reference, one for each output and period
   * - stalls
     - waits of 400 periods for RDY, which end the run
   * - reset_unknowns
     - unknown outputs after the synchroniser has passed, one for each output and period
   * - operations, reads, writes, read_checks, cut_reads, hold_checks, sleeps, resets, dropped_requests
     - what the run did

The first ten mismatches are printed with their time.

Runs
----

The figures below come from the sources of the commit that added this note, with the model of commit b8ebe49 in model/. ``signoff sim signoff/fagus.toml seq_bench --out build/sb`` printed

.. code-block:: text

   operations=3961, reads=2192, writes=1769, read_checks=2183, cut_reads=9, hold_checks=1747,
   sleeps=123, resets=23, dropped_requests=39, read_failures=0, hold_failures=0,
   phase_failures=0, stalls=0, failures=0, reset_unknowns=0

and met both rows. The run simulates 113.6 us and takes about 3.2 s of CPU, compilation included.

The planted fault sae_early raises sense enable at S with the word line and drops it at S + 2 ns. It was applied by hand to a copy of the tree, which was then built with the fault's own build command (``make -B seq_bench``) and run with the same ``signoff sim`` command. That run printed phase_failures=4381 (two in each read frame that no reset cut), read_failures=2068 of 2183 read checks, hold_failures=1659 and failures=8108, so sequencer_bench failed and sequencer_reset was met. The model reads wrongly because its latch fires before the split has developed.

Tests
-----

tests/test_seq_bench.py runs the testbench in Icarus on the clean sources and on three wrapped ones from tests/cases/, and checks each count against the number it must reach.

.. list-table::
   :header-rows: 1

   * - Case
     - Change
     - Expected
   * - clean
     - none
     - no failure and no unknown, every read checked or cut
   * - seq_sae_late.sv
     - sae one period late
     - between 2 x (reads - resets) and 2 x reads phase failures
   * - model_q_flipped.sv
     - bit 0 of Q inverted
     - every read check and every hold check fails
   * - seq_unknown_after_reset.sv
     - rdy unknown in the period after the first edge that sees RST_N high, wl_en in the period after the second
     - one unknown for each reset, the power-up one included, and two phase failures
