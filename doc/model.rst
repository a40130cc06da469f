Read model
==========

model/fagus_model.sv is a real-number SystemVerilog model of fagus_core. It stores 64 words of
4 bits and decides each read at sense enable from the bitline split, the die's offset residue
after compensation, a noise draw and the latch's regeneration time. It runs in Icarus
(``iverilog -g2012``), where the sequencer bench drives it from the sequencer's RTL, and
model_check gives it the parameters of one corner and die through ``+model_params=FILE``, a file
of ``name value`` lines. Without the plusarg it keeps typical values, and an unknown name or an
unreadable line stops the simulation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - row[3:0], sel[3:0]
     - in
     - row address and one-hot column select, as the sequencer registers them
   * - wl_en, pre_n, az_n, iso, wde, sae
     - in
     - phases of the frame
   * - wdata[3:0]
     - in
     - write data
   * - bias_en
     - in
     - tails and reference on
   * - q[3:0]
     - out
     - read data, held until a read decides otherwise

Operation
---------

Every input reaches the core seq_clock_to_out_ns after it changes, so the model is driven by the
sequencer's zero-delay registers and the clock-to-output stays a separate input (1.4 ns until the
routed sequencer is simulated). A word line opens wl_delay_ns after wl_en. In a write it stores
wdata in every bit of the selected column. In a read, with precharge released, the read timer
closes it window_ns later, or wl_en does if it falls first. The bitline split at time t is then::

  split(t) = (I_cell (min(t, t_close) - t_open) - I_leak (t - t_open)) / C_bl

where I_leak is what the other 15 cells of the column draw from the held bitline. A split_mv
above zero replaces it, which the long record uses for the specification's 25 mV read.

Sense enable reaches the slice sae_driver_ns after its input. Each bit's latch then sees::

  v_b = (+split or -split, by the stored bit) - offset_b + noise_mv N(0, 1)

with a seeded ``$dist_normal`` draw, and decides after::

  t_decide = latch_ns + regen_tau_ns ln(supply_v / (preamp_gain |v_b|)),

which is never less than latch_ns. q then moves to the decision after q_rise_ns or q_fall_ns,
unless it already holds that value. The access time is therefore the period, the clock-to-output,
the sae driver, the latch and the Q driver, each a parameter of its own.

A wrong decision gives the wrong q. Sense enable before the word line has opened, or while
precharge holds the bitlines, sees no split, so q follows the offset and the noise and comes late.
q becomes unknown when sense enable rises with auto-zero closed, with the bias off, with no column
or more than one selected, or without a stored offset, and when its latch has not decided before
sense enable falls. An offset counts as stored once auto-zero has been closed for autozero_ns
(1.9 ns) on connected plates with the tails on. Sleep loses it.

Parameters
----------

model_check measures every parameter on the die that it compares. The values are tt sample 1 of
the runs in the next section.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt, sample 1
   * - seq_clock_to_out_ns
     - the sequencer's assumed clock-to-output
     - 1.4
   * - sae_driver_ns
     - read of 0: sae input to sae at half supply
     - 0.105
   * - wl_delay_ns, window_ns
     - read of 0: wl_en input to the word line, and the word line's width, at half supply
     - 0.768, 0.344
   * - cell_current_ua
     - read of 0: the read cell's charge, both pass gates, over the window
     - 36.3
   * - leak_current_ua
     - read of 0: the other cells' charge, held side less read side, from the word line to sae
     - 0.60
   * - bitline_cap_ff
     - read of 0: net charge over the split at sae
     - 64.7
   * - offset_mv_0 to _3
     - offset search on column 1: mean bitline split of the closest runs on either side of the flip
     - -4.01
   * - preamp_gain
     - offset search: preamplifier output difference at sae against the bitline split
     - 3.63
   * - regen_tau_ns, latch_ns
     - offset search: least-squares fit of the decision time (sae to the decision buffer at half
       supply) on ``ln(supply / (gain |split - offset|))``, runs at least 1 mV from the flip
     - 0.0455, 0.229
   * - q_rise_ns
     - offset search: decision buffer to q, after the clearest decision of 1
     - 0.389
   * - q_fall_ns
     - read of 0: decision buffer to q
     - 0.294
   * - noise_mv
     - .noise of the same netlist, an estimate: the input difference with auto-zero closed over
       1 MHz to 100 GHz, over the coupling to the bitline, and the output difference with
       auto-zero open over 1 MHz to 312.5 MHz, over preamp_gain, added in quadrature
     - 1.19

The read path holds one slice, so its residue stands for all four bits.

model_check
-----------

benches/model_check.py is a command bench that runs at the corner and seed that signoff gives.
Both of its decks include benches/model_check_path.spice (the extracted slice first, then the
bias, the phase drivers, the read timer, a decoder row and one column of 16 cells, with its row's
other cells as the word-line load) and benches/model_check_stimulus.spice (the sequencer outputs
of one read frame, 1.4 ns after a clock edge at time zero). The parameter deck reads a 0 from
column 0, runs nine transients of the offset search on column 1 with the replica cell's current
injected as the split, and two .noise runs. The model then reads a 1 in Icarus, and reads a
million random words at a 25 mV split through the latch's own equation, without the frame's
timing, since a million timed frames take several minutes in Icarus. The read deck reads a 1 from
column 0 on the transistors, from the clock edge to q at half supply.

Each transient prints its die fingerprint, the preamplifier's input difference at the end of the
first auto-zero, and the bench fails when two differ by more than 0.1 mV. It prints
access_error_pct (row model_agreement), sae_to_q_error_pct (project row sae_to_q_error, sae at
half supply to q at half supply, at most 15 %), failure_rate at 25 mV (stretch row
model_failure_rate) and split_1e6_mv, the split at which the die's reads fail at 1e-6, found from
each bit's mean and sigma of v_b less its split over the record (stretch row model_split_1e6).

Figures from ``signoff sim signoff/fagus.toml model_check --corner C --samples 2`` at commit
e7535cc, extracted slice:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Access, transistors / model (ns)
     - Error (%)
     - sae to q, transistors / model (ns)
     - Error (%)
     - Offset (mV)
     - Noise (mV)
     - split_1e6_mv
   * - tt, 1
     - 4.144 / 4.169
     - 0.61
     - 0.639 / 0.664
     - 3.97
     - -4.01
     - 1.19
     - 9.83
   * - tt, 2
     - 4.151 / 4.185
     - 0.82
     - 0.645 / 0.679
     - 5.28
     - -1.07
     - 1.19
     - 6.87
   * - ss_cold, 1
     - 4.570 / 4.568
     - 0.04
     - 1.017 / 1.015
     - 0.22
     - -5.91
     - 1.31
     - 12.32
   * - ss_cold, 2
     - 4.599 / 4.537
     - 1.35
     - 1.044 / 0.982
     - 5.96
     - -1.48
     - 1.26
     - 7.66
   * - ff_hot, 1
     - 3.971 / 4.007
     - 0.90
     - 0.490 / 0.526
     - 7.26
     - -4.20
     - 1.45
     - 11.31
   * - ff_hot, 2
     - 3.975 / 4.005
     - 0.75
     - 0.493 / 0.523
     - 6.03
     - -1.44
     - 1.45
     - 8.52
   * - sf_cold, 1
     - 4.371 / 4.378
     - 0.16
     - 0.825 / 0.832
     - 0.87
     - -4.87
     - 1.11
     - 10.29
   * - sf_cold, 2
     - 4.384 / 4.401
     - 0.38
     - 0.836 / 0.852
     - 1.94
     - -1.59
     - 1.10
     - 6.95
   * - fs_hot, 1
     - 4.420 / 4.486
     - 1.49
     - 0.904 / 0.970
     - 7.29
     - -5.98
     - 1.50
     - 13.33
   * - fs_hot, 2
     - 4.434 / 4.486
     - 1.17
     - 0.917 / 0.969
     - 5.66
     - -1.79
     - 1.49
     - 9.08

The fingerprints of every run of a die agreed exactly, and no read of any record failed at 25 mV.
The model's split, taken from the read of 0, lies between 0.4 % below and 6.4 % above the
transistor read of 1. Its sae to q time lies up to 7.3 % above the transistors' at four corners
and 0.2 and 6.0 % below them at ss_cold. The latch law is fitted on the offset search's inputs,
up to about 60 mV at tt, and extrapolated to the 130 to 260 mV of a normal read.

One run of the bench took 53 CPU seconds at tt with other simulations on the machine (``/usr/bin/time``
around benches/model_check.py): about 22 s for the parameter deck, 12 s for the read deck and
18 to 24 s for the record.

Auto-zero fault
---------------

The planted auto-zero fault (tests/faults/autozero_phase.patch) changes the amplifier's
schematic, which the extracted slice does not hold, so both runs below use the schematic slice.
The patch was applied to a copy of commit e7535cc, and ``signoff sim signoff/fagus.toml
model_check --corner tt --samples 2 --schematic`` was run in the copy and in the unchanged tree.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset, without / with the fault (mV)
     - split_1e6_mv, without / with the fault
   * - 1
     - -1.81 / 11.76
     - 7.73 / 16.51
   * - 2
     - -1.02 / 4.65
     - 6.96 / 9.41

The schematic slice's sae_to_q_error_pct in the same runs was 9.91 and 11.95 % without the fault
and 10.70 and 12.67 % with it, and its access_error_pct 1.01 to 1.26 %. The fault has no
[[fault]] entry on model_check, because split_1e6_mv is a stretch row that gates nothing, and
sa_offset_tt already catches the fault.
