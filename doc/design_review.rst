Design review
=============

The plan was reviewed twice before design work and once more after the first transistor cut, by reading the specification and the plan and working concrete cases through them. Nothing was simulated in the reviews. The table keeps each case that held, its severity, the fix, and the run that covers it. Where the covering run belongs to a part that is not built yet, the part is named and the case stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a PMOS diode load, the NMOS pair and the tail do not fit in 1.62 V, so the pair leaves strong inversion and the StrongARM sees a common mode near 0.7 V.
     - serious
     - Poly load resistors ratioed to the bias reference put the auto-zero point near 1.2 V at every corner. The auto-zero switches are PMOS.
     - sa_offset at every corner, which prints tail_vds_mv, sa_overdrive_mv and az_switch_overdrive_mv
   * - R2
     - A write drives a data line to 0 V while auto-zero is closed, precharge then kicks the preamplifier input by about 1.35 V, and a read of the same value right after the write fails.
     - serious
     - A PMOS isolation pair with plate holders cuts the caps off during writes, and auto-zero closes one period after precharge restarts.
     - sa_offset and slice_read, whose measured read follows a full-swing write of the same bit, and macro_pattern, whose second pass reads after writes
   * - R3
     - The preamplifier gain at sense enable was taken at DC. For the read's ramp over 1.6 ns it is 2 to 4, so the offset reaches 4 to 14 mV.
     - serious
     - The budget divides the latch and preamplifier output offsets by the ramp gain A_sae, with gm / Cout of 20 uS/fF or more.
     - sa_offset, which applies the split as a ramp from the word-line time to sense enable
   * - R4
     - Half-period sequencer paths give about -0.2 ns of setup slack at ss_n40C_1v60, and a bare flip-flop delay understated the access path.
     - serious
     - Every sequencer register is on the rising edge. The phase drivers order the events of one edge, and d_cosim delays every sequencer output by 1.4 ns at every corner.
     - macro_pattern access_ns at every corner; the slack rows come with the sequencer flow
   * - R5
     - A free-running sequencer of about 20 flip-flops costs about 3.5 pJ per read, and the read energy row can be read with either scope.
     - moderate
     - energy_pj counts the macro's transistors on their own supply. The sequencer's energy is printed apart once its routed netlist is simulated.
     - macro_pattern energy_pj at tt; seq_energy_pj comes with the routed sequencer
   * - R6
     - Holding both bitlines in the retention bench feeds the 1 node through its pass gate and moves Vflip down, so a failing cell passes.
     - serious
     - Only the bitline of the node that stores 0 is held with the word line. The other bitline is precharged and then left on its column load.
     - cell_srrv
   * - R7
     - Kind models has no DRC, LVS or extraction, so a layout fault in that configuration cannot run, and the planned cell-ratio fault may not be caught.
     - moderate
     - A configuration of kind analog holds the drawn slice and the layout fault. Exchanging the pull-down and pass-gate sizes of the first-cut cell gave about 80 mV and would not be caught, so the cell fault draws the pass gates' long channel on the pull-downs and leaves the pass gates at the minimum length (57.5 mV at tt).
     - the cell fault on the project row read_snm_tt; the layout fault comes with the drawn sense slice
   * - R8
     - In address order a checkerboard repeats the same word at row boundaries, so a read with no output edge cannot be timed and a StrongARM that never fires still scores.
     - serious
     - Serpentine addresses, so every read of the march changes every bit of Q, and each read's edge must fall inside its own frame.
     - macro_pattern
   * - R9
     - A whole-macro transient may take 30 to 60 CPU minutes per corner, and faults rerun their rows at every corner.
     - moderate
     - macro_pattern gets its own time-out and its CPU time is recorded. Circuit faults aim at rows held at tt alone.
     - the CI run, with the CPU times in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold the PMOS auto-zero switches see about 0.1 V of overdrive at a 1.2 V auto-zero point, so a 1 um switch is near 100 kohm and the loop does not settle in one period.
     - serious
     - A MIM boost capacitor takes the switch gates to about -0.14 V at ss_cold while auto-zero is closed, and only PMOS devices touch the boosted node. The 100 kohm of the case did not appear in the kit's models: a 1 um switch with its gate at 0 V measured about 15.6 kohm at ss_cold. Settling is held up by the data-line resistance instead, and a PMOS equalizer between the two cap bottom plates cut it from 2.9 ns to 2.35 ns at ss_cold, still above 2 ns.
     - sa_loop az_settle_ns and the project row autozero_settling. The boost was removed again when the tails came down (third review, T2): with a lower tail the auto-zero point rose and the unboosted switches, their gates at 0 V, settle within 2 ns at every corner
   * - S2
     - After sleep, one auto-zero frame is too short for the bias reference and the preamplifier common mode to settle at ss_cold, so the first accepted read starts without a stored offset.
     - serious
     - RDY stays low for six frames after SLP falls or reset is released, because the preamplifier common mode took 46 ns to settle to 1% at ss_cold. A run with a single frame of wait still read correctly on 8 seeds at ss_cold, so the failure itself did not appear.
     - slice_wake, which sleeps, wakes and reads a 25 mV split in the first accepted frame (project rows wake_read and wake_split)
   * - S3
     - RDY was defined only for the wake, so a host that treats it as a ready level can place a one-period request on an edge that never samples, and the request is lost without a sign.
     - serious
     - RDY is high exactly in the period before an edge that samples a request, idle frames included.
     - the sequencer RTL; the host that issues one-period requests by RDY alone after random idle gaps comes with seq_bench, which stands on the pending list
   * - S4
     - With bit b of word w in column 4b + w, the checkerboard makes every word 0000 or 1111, so crossed data bits in the core pass the pattern.
     - serious
     - macro_pattern also writes and reads 0001, 0010, 0100 and 1000, and bits_correct reaches 512 only if those are right.
     - macro_pattern
   * - S5
     - The tails were budgeted at their slow-corner current. With the bias at (VDD - Vgs) / R the tails draw 30% or more extra at tt, and read energy goes over 3.5 pJ.
     - moderate
     - Each tail is switched off by its own StrongARM decision, held off by a small latch until auto-zero closes again.
     - macro_pattern energy_pj at tt

Third review
------------

The third review read the first transistor cut's figures at five corners against the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At tt a cell that sinks 136 uA moves its bitline past 300 mV in about 50 ps, while the read timer needs 150 to 250 ps to end the word line, so a read still swings 0.8 to 1.4 V.
     - serious
     - A read timer on a replica bitline ends each read's word line, and a longer pass gate (1.0 um) brings the cell's read current down to about 52 uA at tt, with writes rechecked at sf_cold and fs_hot. That is above the 30 to 40 uA of the fix, because the replica has the same pass gate, so the split hardly moves with the length while the word line's gate load falls with it (Read timer and cell read current).
     - read_timing (project rows normal_split at ss_cold, sf_cold and ff_hot with 20 seeds, and typical_swing at tt) and macro_pattern's energy_precharge_pj
   * - T2
     - At tt the tails, the auto-zero boost and the phase drivers each exceed their budget lines, and the whole read comes to about 4.8 pJ against 3.5 pJ.
     - serious
     - Each block has its own supply in macro_pattern, and each budget line is cut by a named circuit change, largest lines first.
     - macro_pattern's energy figures at tt (energy_pj and one figure a block), with the breakdown in the README
   * - T3
     - With every bench of the plan, CI needs 358 to 378 core-minutes against the 240 that 8 cores give in 30 minutes.
     - serious
     - A CPU line for every bench, with macro_pattern at most 20 minutes a corner. read_timing lets a tight truncation error set its step in place of a fixed 10 ps (design-failure note 'read_timing over its CPU line'), and sa_offset's searches take steps of a tenth of the sigma they estimate, which leaves room for the auto-zero fault's 40 runs at tt.
     - each bench's core-minutes by corner in the README, from the rusage line that every deck ends with (python3 -m meas.bench_cpu). The CI run of commit f062181 took 149.7 core-minutes with both circuit faults, every bench within its line, and 20.2 minutes of wall time on 8 cores
   * - T4
     - The d_cosim sequencer's bridges draw no supply current, so seq_energy_pj cannot come from the macro runs.
     - moderate
     - A short SPICE run of the routed sequencer as the kit's cells, seq_power, gives its energy and its slowest clock-to-output.
     - seq_power, which stands on the pending list until the sequencer has been through its flow
   * - T5
     - With the read timer the split rises within a few hundred ps and is then held until sense enable, so the ramp that sa_offset applies no longer matches a read.
     - serious
     - sa_offset and slice_offset apply the split with the shape that read_timing records at each corner. A deck is given no corner name, so sa_offset is a command bench that writes its deck with the corner's read word line from a table of nominal read_timing runs (make read-window). A read cell under that word line, with its own mismatch, gives the current that the search scales into the split.
     - sa_offset at five corners with 40 seeds, whose shape_100ps_pct to shape_1000ps_pct stand beside read_timing's split_100ps_mv to split_1000ps_mv in the README. In the CI run of commit f062181 the offset was 1.72 to 2.42 mV against 1.87 to 2.56 mV with the ramp. slice_offset comes with the drawn slice

Fourth review
-------------

The fourth review read the macro that met every binding row on the schematic slice, with the plan for the drawn slice, the model, the sequencer flow and the datasheet. U6 came from the waveforms of nominal read_timing runs at the five corners and a 20-seed run of the same deck with one measure added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the configurations run one after the other, the extracted slice slowing every bench that holds it, and the new benches, CI passes 30 minutes on 8 cores.
     - serious
     - macro_pattern was timed at tt on the extracted slice before the other benches moved onto it. Each bench that holds the slice keeps about 10 % of growth, slice_offset is budgeted from sa_offset's time, and sense_slice.toml runs beside fagus.toml, so that its single-thread DRC, LVS and extraction overlap the macro's benches.
     - The CI run of commit 6cd5a45 and the reference note 'CPU of each bench': 22.5 minutes of wall time, about 164 core-minutes, every bench within its line. Before the searches stopped expanding their netlists again at every step, the CI runs of a7e0b64 and f8a749e took 30.3 and 33.7 minutes
   * - U2
     - sel[0] and bias_en reset high and map to dfstp, whose clock-to-Q at ss_n40C_1v60 is about twice dfrtp's, so the column-0 select can reach the bitlines after the word line.
     - serious
     - Every phase register resets low, storing the inverted value where the reset level is high. seq_power prints the rise and fall delay of every phase output, and d_cosim takes per-output delays from it where they spread.
     - seq_flow, seq_power and phase_timing in the CI run of commit 6cd5a45: every register resets low, and the routed sequencer's slowest output at ss_cold is 1.247 ns as the kit's cells extracted from their layouts, under the 1.4 ns of the co-simulation (project row sequencer_delay). A wrapper with each output's own delay was tried and dropped (notes 'Co-simulation with per-output delays' and 'Write order with the sequencer's own output delays'). The sequencer misses setup in the kit's ss_n40C_1v60 Liberty by 0.66 ns, which stands on the pending list (note 'Sequencer setup slack at ss_n40C_1v60')
   * - U3
     - slice_offset is a sigma row, so a systematic offset from the layout passes every row up to about 18 mV.
     - serious
     - A project row slice_offset_band holds the mean plus and minus three sigma of the extracted slice's offset between -12 and 12 mV, and the nominal offsets of the extracted and the schematic slice are printed side by side (slice_offset_nominal, slice_offset_schematic).
     - slice_offset in the CI runs of commits a7e0b64 and f8a749e: the nominal offset is -1.24 to -1.84 mV on the extracted slice against -0.04 to 0.06 mV on the schematic slice, and in the CI run of f8a749e the band misses at fs_hot (-13.42 mV) and ss_cold (-13.41 mV) because the drawn output wiring lowers the preamplifier's gain at sense enable (note 'Slice offset: preamplifier gain lost to the drawn output wiring'). The row stands on the pending list
   * - U4
     - Most of the access time is the period and the sequencer delay that model and transistors share, so neither model figure can fail, and the auto-zero fault moves neither.
     - serious
     - model_check compares the part after sense enable as its own row, takes the sequencer and sae-driver delays as separate inputs, and reports the split for a 1e-6 failure rate on the die. The model's own test fails with its latch term zeroed or doubled.
     - model_check in the CI run of commit 6cd5a45: sae_to_q_error 0.22 to 7.29 % and model_agreement 0.04 to 1.49 % over five corners and two seeds, split_1e6_mv 6.87 to 13.33 mV. tests/test_model.py fails with the latch term zeroed or doubled. With the auto-zero fault applied to the schematic slice, by hand at tt, the split for a 1e-6 failure rate moved from 7.73 and 6.96 mV to 16.51 and 9.41 mV on the two dies (reference note 'Read model')
   * - U5
     - The kit draws mismatch in netlist expansion order, so the same seed is another die in two decks.
     - serious
     - Every deck of model_check holds one read-path netlist with the slice first, and each prints a fingerprint of its die.
     - model_check in the CI run of commit 6cd5a45: every run of a die printed the same fingerprint, and the bench fails when two differ by more than 0.1 mV
   * - U6
     - On a normal read the high preamplifier output rose 0.11 to 0.20 V above the supply after the decision, while preamp_overshoot was taken on the 25 mV reads alone.
     - serious
     - A PMOS on sa_en ties the preamplifier outputs together from the decision until the next auto-zero (design-failure note 'Sense amplifier: high preamplifier output kicked above the supply on a normal read'). The project row preamp_overshoot_normal takes the same figure on read_timing's normal read at every corner over 20 seeds.
     - read_timing and slice_read at every corner in the CI run of commit a7e0b64, on the extracted slice: at most 0.014 V on the normal read (20 seeds) and 0.022 V on the 25 mV reads (40 seeds)
