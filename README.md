fagus-sense
===========

fagus-sense is a 64-word by 4-bit synchronous SRAM macro on SKY130 for automotive and industrial microcontrollers. Its sense amplifiers store their own offset on cap_mim_m3_1 coupling capacitors while the bitlines precharge, so each one reads a 25 mV bitline split at every corner from 1.62 to 1.98 V and -40 to 125 C.

The 256 cells form 16 rows of 16 columns. Bit b of word w sits in column 4b + w, so one sense slice under four columns serves one data bit. A read or a write takes a frame of four 2 ns clock periods. The sequencer is synthesisable SystemVerilog, and everything else is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

```
CLK RST_N SLP             row, sel, phases
CEN_N WEN_N   fagus_seq ------------------> phase_drivers --> row_decoder --> wl0..wl15
A[5:0] D[3:0] (logic)                            |                              |
RDY <-----                                       v                              v
              bias --> vbias ------------> 4 x sense_slice <----------- array, 16 x 16 bitcells
                                           precharge, column_mux,        bl, blb 0..15
                                           write_driver, sense_amp --> Q[3:0]
```

Results
-------

RESULTS_TABLE

Every figure above is from the schematic netlists with junction areas on every device and estimated wire loads. The sense slice is not drawn yet, so the rows that the specification sets on the extracted slice (read_25mv, access_time) are measured on its schematic until the layout exists. The sequencer's own energy is not counted yet: macro_pattern prints energy_pj for the macro's transistors on their own supply, and seq_energy_pj will be printed beside it once the routed sequencer is simulated as kit cells. Until then the figure leaves out the sequencer.

Use
---

The project needs `signoff`, the sign-off command of this workplace. It judges the benches against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

It also needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Python 3 with numpy, scipy and pytest, and the SKY130 PDK under PDK_ROOT.

The main job, the whole macro writing and reading its pattern at the typical corner:

    make macro

The tests (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs the Python packages, builds the sequencer from source and calls `make test`.

Layout of the tree
------------------

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/array.spice is typed out by scripts/gen_array.py |
| rtl/ | the sequencer, and the thin wrapper that d_cosim runs in the benches |
| benches/ | ngspice testbenches; the pattern stimulus and the slice column loads are typed out by scripts/ |
| meas/ | Python measurements that a deck cannot make, with their tests in tests/ |
| signoff/ | the configuration, the locked limits it includes, and the pending list |
| doc/ | the design review table, the datasheet notes and one note for each design failure |
