Sequencer setup slack at ss_n40C_1v60
=====================================

The routed sequencer misses setup at the slow cold library. ``make seq-flow``
(flow/seq_flow.sh into build/seq_flow) on the RTL and flow settings described
below gave a worst setup slack of -0.66 ns at ss_n40C_1v60, -0.46 ns at
ss_100C_1v60 and +0.87 ns at ff_n40C_1v95, with the 5% derate, no hold miss
and no routing violation.

Cause
-----

At ss_n40C_1v60 a dfrtp takes 0.75 to 0.9 ns from clock to Q and needs 0.15
to 0.4 ns of setup, so with the derate a register-to-register path has about
0.7 ns for its gates, two or three NAND-class gates at light load. The kit's
OR gates, wide NOR gates and mux2 take 0.55 to 1.4 ns there. The first flow
run of the sequencer with only its reset levels changed gave -1.53 ns: take,
the frame decode and the wake count were four to five gates deep, and take
drives 21 registers. The outputs are also tight: one clock buffer (0.4 ns)
and a flop leave 1.25 to 1.4 ns of the 1.4 ns budget.

Steps taken
-----------

- Slow cells kept out of synthesis and repair (DONT_USE_CELLS in
  flow/config.mk). With the flow's default settings this took a first
  version of the change below from -1.39 to -0.77 ns.
- take decoded from a registered flag (open), the request loaded outside the
  frame branches, and RDY decoded from the present state: -1.53 ns with the
  reset levels alone, -0.71 ns with these, both in the final flow settings.
- No port buffers, and one clock buffer in place of the tree's two levels
  (flow/clock_one_level.tcl): the outputs' part of the miss fell from 0.3 to
  0.1 ns.
- Every register written in two or three gates from the present state, each
  version checked against the original over 10^6 random cycles in Icarus
  with no output differing: -0.59 ns with a binary phase, -0.49 ns with a
  one-hot phase and a thermometer wake count. The latter is kept. A build of
  the same logic that differed only in comments and an unused signal gave
  -0.66 ns, so a run of this flow moves by about 0.2 ns with the netlist's
  names.

The flow's synthesis maps every input as arriving at once, so flop outputs
(1.3 ns after the edge) and host pins (0.5 ns) are treated alike, and the
resizer adds buffers of 0.3 ns on nets of five loads.

At transistor level the kept logic works. seq_power, the routed netlist as
the kit's cells extracted from their layouts, runs its frames at ss_cold with
a 2 ns clock, with its slowest output at 1.247 ns, while the form at -0.71
ns never left its wake wait there (RDY never rose). The kit's own cell
netlists, which have no inner wiring, run about 1.4 times faster from clock
to Q than the extracted cells and hid that failure. The row still misses on
the kit's Liberty at ss_n40C_1v60 (1.60 V) with the 5% derate.
