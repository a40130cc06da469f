fagus-sense datasheet
=====================

fagus-sense is a 64-word by 4-bit synchronous SRAM macro on SKY130. One read or write takes a frame of four periods of a 500 MHz clock. The sense amplifiers store their own offset on MIM coupling capacitors while the bitlines precharge, so a read needs only a few tens of millivolts of bitline split at every corner from 1.62 to 1.98 V and -40 to 125 C.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, 500 MHz; every sequencer register is on the rising edge
   * - RST_N
     - in
     - asynchronous reset, active low; released through a two-stage synchroniser
   * - SLP
     - in
     - sleep: the bias and the sense amplifier tails are off, precharge stays on
   * - CEN_N
     - in
     - request, active low, taken at an edge that samples requests
   * - WEN_N
     - in
     - low for a write, high for a read
   * - A[5:0]
     - in
     - word address; A[5:2] is the row and A[1:0] the column within each bit's four columns
   * - D[3:0]
     - in
     - write data
   * - Q[3:0]
     - out
     - read data; holds the last word read
   * - RDY
     - out
     - high in the period before an edge that samples a request
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Requests
--------

RDY is high for exactly one clock period in every frame while the macro is awake, idle frames included. A host that drives CEN_N low in that period has its request taken at the next rising edge (S). A request made while RDY is low is ignored. Writes and reads may follow each other in every frame.

After RST_N is released, and after SLP falls, RDY stays low for six frames (48 ns) while the bias reference and the auto-zero loops settle. SLP is sampled like a request. An operation in flight finishes its frame before the macro sleeps.

Frame
-----

Times are from the rising edge S that samples the request. The sequencer's outputs leave at most 1.4 ns after each edge (section Timing), and the phase drivers set the order of the events that leave one edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Read
     - Write
   * - S
     - column select switches, auto-zero opens, precharge releases, word line rises and the read timer ends it 0.28 to 0.53 ns later
     - caps isolated, column select switches, precharge releases, write driver and word line on
   * - S + 2 ns
     - sense enable rises
     - word line falls
   * - S + 4 ns
     - sense enable falls, precharge restarts
     - write driver off, precharge restarts
   * - S + 6 ns
     - auto-zero closes on the restored data lines
     - caps reconnect to the restored data lines

A read's word line is ended by the read timer once a replica bitline has fallen far enough, so the bitlines move a few hundred millivolts, and a read passes through the column mux's PMOS alone. The NMOS column selects are raised only in writes. Q changes after sense enable, within the read's own frame. Each sense amplifier turns its tail off as soon as its latch has decided and on again when auto-zero closes.

Sleep, wake and reset
---------------------

SLP high puts the macro to sleep at the next clock edge, or at the end of the frame when an operation is in flight. The bias reference and the sense amplifier tails turn off and the offsets stored on the coupling caps are lost, while precharge holds the bitlines at the supply and the array keeps its data. When SLP falls, RDY stays low for six frames (48 ns) while the reference and the auto-zero loops settle, and the first request is taken after that. RST_N low clears every sequencer register at once and its release reaches the logic through a two-stage synchroniser, after which the macro wakes as it does from sleep. Every sequencer register resets low, so that the stored bits map to the kit's reset flip-flops with the shorter clock-to-Q. The array keeps its data through a reset.

Timing
------

CLK runs at 500 MHz, so a frame is 8 ns. The host may change CEN_N, WEN_N, A, D and SLP from 0.5 ns after a rising edge, and they must then hold until the next rising edge, which is the input timing that the sequencer's flow constrains. Q is valid within the read's own frame and holds until the next read decides.

The access time is measured in macro_pattern from the rising edge S to Q at half supply, on the extracted slice, with each Q loaded by 15 fF and an inverter of a 1 um pfet and a 0.5 um nfet, and with the sequencer in co-simulation and every output delayed 1.4 ns after the clock, above the routed sequencer's slowest output at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Access time (ns)
     - Limit (ns)
   * - tt
     - tt, 1.80 V, 27 C
     - 4.20
     - 5
   * - ss_cold
     - ss, 1.62 V, -40 C
     - 4.63
     - 5
   * - ff_hot
     - ff, 1.98 V, 125 C
     - 4.03
     - 5
   * - sf_cold
     - sf, 1.62 V, -40 C
     - 4.43
     - 5
   * - fs_hot
     - fs, 1.62 V, 125 C
     - 4.48
     - 5

The routed sequencer's outputs leave 0.90 to 1.25 ns after the clock at ss_cold and within 0.72 ns at tt, as the kit's cells extracted from their layouts (seq_power). In the kit's Liberty at ss_n40C_1v60 with a 5 % derate it misses setup by 0.66 ns at 500 MHz (seq_flow), and the same netlist at transistor level runs at 2 ns there. The sequencer rows stand on the project's pending list with this figure.

Characteristics
---------------

Figures from ``signoff run`` on signoff/fagus.toml and signoff/sense_slice.toml in the CI run of commit 6cd5a45. Rows over seeds take 40 seeds unless they say otherwise. "Extracted" marks a bench that simulates the drawn slice's extracted netlist, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - access time, macro_pattern, extracted (ns)
     - at most 5
     - 4.20
     - 4.63
     - 4.03
     - 4.43
     - 4.48
   * - read energy per word, macro_pattern, extracted (pJ)
     - at most 3.5 at tt
     - 3.964
     - 3.118
     - 5.160
     - 3.038
     - 3.334
   * - correct bits of 512, macro_pattern, extracted
     - 512
     - 512
     - 512
     - 512
     - 512
     - 512
   * - read errors from a 25 mV split, slice_read, extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - offset after compensation, sigma, sa_offset, schematic (mV)
     - at most 4
     - 1.41
     - 2.18
     - 1.48
     - 1.56
     - 2.02
   * - offset before compensation, sigma, sa_offset, schematic (mV)
     - 
     - 8.51
     - 10.51
     - 8.29
     - 9.37
     - 9.01
   * - offset after compensation, sigma, slice_offset, extracted (mV)
     - at most 4
     - 2.70
     - 3.92
     - -
     - -
     - 3.91
   * - offset, mean minus 3 sigma, slice_offset, extracted (mV)
     - at least -12
     - -9.27
     - -13.41
     - -
     - -
     - -13.42
   * - preamplifier noise over the sense window, .noise estimate (mV)
     - 
     - 1.14
     - 0.95
     - 1.41
     - 0.95
     - 1.38
   * - read noise margin at 1.62 V, mean minus 3 sigma (mV)
     - at least 60
     - 430
     - 449
     - 393
     - 391
     - 448
   * - retention on the 0.1 ms ramp at 1.8 V, mean minus 3 sigma (V)
     - at least 0.5
     - 0.809
     - 1.022
     - 0.727
     - 0.961
     - 0.814
   * - model access time against the transistors, 2 seeds (%)
     - at most 15
     - 0.82
     - 1.35
     - 0.90
     - 0.38
     - 1.49
   * - model sae to Q against the transistors, 2 seeds (%)
     - at most 15
     - 5.28
     - 5.96
     - 7.26
     - 1.94
     - 7.29
   * - split for a 1e-6 failure rate on the die, model, 2 seeds (mV)
     - 
     - 9.83
     - 12.32
     - 11.31
     - 10.29
     - 13.33
   * - standby current, SLP high (uA)
     - at most 3, stretch
     - -
     - -
     - 5.54
     - -
     - -

The offset band of the drawn slice (mean plus and minus 3 sigma within 12 mV) is missed at ss_cold and fs_hot, and the read energy on the extracted slice is over its limit. Both stand on the pending list with their causes in the design-failure notes 'Slice offset: preamplifier gain lost to the drawn output wiring' and 'Read energy on the extracted slice'.

Energy
------

Read energy at tt, 1.8 V and 27 C, over each read's 8 ns frame in macro_pattern (CI run of 6cd5a45), by supply pin. The sequencer's share is its own supply in seq_power, the routed netlist as the kit's cells over one read frame. It is printed beside the macro's figure and not folded into it.

.. list-table::
   :header-rows: 1

   * - Block
     - Energy per read (pJ)
   * - precharge, bitlines and data lines
     - 0.342
   * - four sense slices (amplifiers, mux, write drivers)
     - 2.208
   * - decoder, word line and read timer
     - 0.553
   * - phase drivers, column selects and isolation
     - 0.797
   * - bias reference
     - 0.064
   * - array
     - 0.000
   * - macro total (energy_pj)
     - 3.964
   * - sequencer, routed as the kit's cells (seq_power)
     - 11.95

Curves
------

The curves are drawn by ``make datasheet-plots`` (scripts/plot_datasheet.py) from the CI run of 6cd5a45.

.. image:: butterfly.png
   :alt: read butterfly curves of the bitcell at tt and 1.62 V, 40 seeds

.. image:: srrv_ramp.png
   :alt: held bitline current against the falling cell supply on the 0.1 ms ramp, tt

.. image:: offset_histograms.png
   :alt: sense amplifier offset before and after compensation at the five corners, 40 seeds each

.. image:: corners.png
   :alt: access time and read energy at the five corners

Drawn slice
-----------

One sense slice serves four columns and one data bit. It is 18.48 um wide, the pitch of four bitcell columns drawn under the kit's logic rules, and 69.36 um tall (1281.8 um2), and it passes the kit's DRC and LVS (reference note 'Sense slice layout'). The picture is drawn by ``make layout-plot``.

.. image:: sense_slice.png
   :alt: the drawn sense slice
