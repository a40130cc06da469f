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

Times are from the rising edge S that samples the request. The sequencer's outputs leave 1.4 ns after each edge, and the phase drivers set the order of the events that leave one edge.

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

Figures
-------

The figures and the runs that made them are in the results table of the README.
