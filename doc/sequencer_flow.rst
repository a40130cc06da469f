Sequencer flow and transistor run
=================================

The sequencer (rtl/fagus_seq.sv) is taken through the stock OpenROAD flow of
the kit for sky130hd at 500 MHz by flow/seq_flow.sh, which ``make seq-flow``
runs into build/seq_flow. The routed netlist is then timed by OpenSTA at three
of the kit's cell libraries, and simulated in ngspice as the kit's
sky130_fd_sc_hd cells, extracted from their layouts, on its own supply
(benches/seq_power.py). The signoff
benches seq_flow and seq_power run these two steps.

Registers
---------

Every register resets low, because a register that resets high maps to
dfstp, whose clock-to-Q at ss_n40C_1v60 is about twice that of dfrtp. The
bits whose reset level is high are stored inverted and turned back at their
use.

.. list-table::
   :header-rows: 1

   * - Register
     - Reset level
     - Stored
   * - phase, one-hot
     - 4'b1000 (phase 3)
     - phase ^ 4'b1000
   * - wake, a thermometer code of WAKE_FRAMES bits
     - all ones
     - inverted
   * - sel[0]
     - 1
     - inverted
   * - bias_en
     - 1
     - inverted, in a register of its own

At ss_n40C_1v60 a flop's clock-to-Q and setup leave about 0.7 ns of the 2 ns
period for gates, so the frame logic is written register by register from
the present state, two or three gates deep: the phase is one-hot, the wake
count a thermometer code whose count is a shift, take is decoded from a
registered flag (open), and RDY from the present state rather than the next.
The outputs after reset and in every later cycle are those of the earlier
RTL. Icarus ran the old and new modules side by side on random host traffic
(requests, sleep and reset at random, 10^6 cycles over five seeds) and found
no output that differed.

Constraints
-----------

flow/constraint.sdc holds the clock and ports, flow/derate.tcl the derate
and flow/output_loads.sdc (typed out by scripts/gen_output_loads.py) the
loads.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock
     - 2 ns on CLK, 100 ps transition
   * - host pins
     - input delay 0.5 ns, since the host holds them 0.5 ns after an edge and sets them up 1.5 ns before the next
   * - RST_N
     - false path, as it clears the synchroniser at any time
   * - outputs
     - output delay 0.6 ns, so every output is due 1.4 ns after the edge, the co-simulation's budget
   * - output loads
     - gate capacitance of the devices each output drives in the phase drivers (bias_en in the bias block), W (L Cox + 2 Cov) with Cox 8.3 fF/um2 and Cov 0.25 fF/um, 1.6 to 13.4 fF; RDY 20 fF
   * - derate
     - late 1.05, early 0.95, set again after loading in every step of the flow, since the flow's written SDC drops it

Flow settings
-------------

flow/config.mk is the only design configuration; the flow itself stays in
$FLOW_HOME.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow (ss_n40C_1v60), fast (ff_n40C_1v95)
     - repair at both; ss_100C_1v60 is timed after the flow
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog
   * - DONT_USE_CELLS
     - OR, wide NOR, mux2 and mux4 families and other gates slower than 0.55 ns at ss_n40C_1v60
     - a NAND of the same inputs is two to five times faster there
   * - DONT_BUFFER_PORTS, GPL_TIMING_DRIVEN
     - 1, 0
     - every output leaves its register through at most one gate
   * - POST_CTS_TCL
     - flow/clock_one_level.tcl
     - removes the tree's leaf buffers and the wide routing rule, so one clkbuf_16 drives every register
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 25 %, 0.55
     - room for the one clock net; at 35 % the router took ten minutes over its last violations
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.05 ns each
     -
   * - NUM_CORES, OR_SEED
     - 1, 1
     - one run gives one result

``make lvs`` of the flow is not used.

Timing
------

From ``make seq-flow`` and ``python3 -m meas.seq_flow build/seq_flow``, which
the seq_flow bench prints. Each corner is timed by flow/signoff_sta.tcl in a
session of its own, with the flow's extracted wiring (6_final.spef).

.. list-table::
   :header-rows: 1

   * - Library
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss_n40C_1v60
     - -0.660
     - 0.272
   * - ss_100C_1v60
     - -0.464
     - 0.385
   * - ff_n40C_1v95
     - 0.867
     - 0.176

Detailed routing left no violation, and no slew or capacitance limit is
broken. The setup miss is described in the design-failure note 'Sequencer
setup slack at ss_n40C_1v60'.

Transistor run
--------------

seq_power turns the flow's 6_final.v into a subcircuit of the kit's cells,
adds each net's wiring capacitance from 6_final.spef, and gives the
sequencer its own source at the corner's supply. The cells are extracted
by Magic from the kit's own layouts (flow/extract_cells.tcl, run by
flow/seq_flow.sh), with their junction areas and inner wiring. CLK is driven
through 100 ohm and the host pins through 1 kohm, all with 100 ps edges, and
each output carries the load of the flow's constraints. After reset and the
six wake frames it writes row 15 word 1 with ones, reads row 0 word 2, writes
row 15 word 3 with zeros and reads row 0 word 0, then sleeps and wakes, so
every row, select, data and phase output moves both ways. The energy is taken
over the read of row 0 word 2, four periods from the moment the host sets up
the request, and each delay from CLK at half supply to the output at half
supply, the worst of all its edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read frame energy (pJ)
     - Slowest phase output (ns)
     - Fastest phase output (ns)
     - RDY rise, fall (ns)
   * - tt
     - 11.95
     - 0.720 (sel3 fall)
     - 0.529 (wl_en rise)
     - 0.680, 0.659
   * - ss_cold
     - 9.55
     - 1.247 (sel3 fall)
     - 0.900 (wl_en rise)
     - 1.169, 1.123

The slowest output at ss_cold is within the 1.4 ns that the co-simulation
had assumed (row sequencer_delay). The selects are slowest, as each select
register also feeds its own hold gate. The sequencer's 12.0 pJ a read, from
36 registers clocked in every period and 105 other cells, is about three
times the read energy of the macro's transistors.

The earlier form of the frame logic (a case on a binary phase, with open
already added), at -0.71 ns of setup slack, never left its wake wait in
this run at ss_cold: RDY never rose, and only bias_en moved. Clocked at 4 ns
it worked, with its slowest output at 1.356 ns.

The kit's cell netlists (libs.ref/sky130_fd_sc_hd/spice) have no inner
wiring and no junction areas. A dfrtp_1 driving 5 fF from a 100 ps clock
edge gave these clock-to-Q rises in ngspice, beside the kit's Liberty at the
same load and slew:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit netlist (ns)
     - Extracted layout (ns)
     - Liberty (ns)
   * - tt
     - 0.260
     - 0.361
     - 0.350 (tt_025C_1v80)
   * - ss_cold
     - 0.441
     - 0.620
     - 0.708 (ss_n40C_1v60)

With the kit's netlists seq_power gave the earlier form 8.42 pJ and 0.599 ns
at tt, and at ss_cold a working sequencer whose slowest output was 0.984
ns, so those netlists hid its failure. The extracted cells are used.

Delays in the co-simulation
---------------------------

The outputs spread from 0.90 to 1.25 ns at ss_cold. A wrapper that delayed
each output by its own figure from that run was tried and dropped (notes
'Co-simulation with per-output delays' and 'Write order with the
sequencer's own output delays'), so the co-simulation gives every output
1.4 ns, above the slowest output of every seq_power run.

CPU
---

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (min)
   * - seq_flow: the flow, three timing sessions and the cell extraction
     - 1.3
   * - seq_power at tt, beside the ss_cold run
     - 3.0
   * - seq_power at ss_cold, beside the tt run
     - 3.0

The same bench on the earlier form of the sequencer took 1.8 minutes a
corner when run alone. seq_power spends most of its time in the 57 ns of reset and wake wait before
the first request. Its 25 ps step held the delays within 5 ps of a 10 ps
step, which took twice as long.
