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

Figures from `signoff run signoff/fagus.toml` in the CI run of commit 1357368 (`.ci/run` on a clean clone, 8 cores, about 49 minutes of wall time; the run of commit 90b5853 gave the same figures but for retention), at the five corners of the specification unless a row names fewer. Worst is the worst corner (or the worst sample where the row takes each sample).

| Row | Limit | Worst | Range over corners | Status |
|---|---|---|---|---|
| function_typical, correct bits of 512 at tt | at least 512 | 512 | | met |
| function_corners, correct bits of 512 | at least 512 | 512 | 512 at every corner | met |
| access_time, clock edge to valid Q | at most 5 ns | 4.10 ns (ss_cold) | 3.89 to 4.10 ns; 3.92 ns at tt | met on the schematic slice |
| read_energy per word at tt | at most 3.5 pJ | 5.58 pJ | | missed, on the pending list |
| read_25mv, read errors of 40 seeds | 0 | 0 | 0 at every corner | met on the schematic slice |
| read_split at sense enable | at most 25 mV | 24.78 mV (ss_cold, sample 23) | 23.65 to 24.78 mV | met |
| sa_offset after compensation, sigma of 40 seeds | at most 4 mV | 3.59 mV (fs_hot) | 2.35 to 3.59 mV | met |
| sa_offset_raw before compensation, sigma of 40 seeds | stretch | 10.10 mV (tt) | 9.84 to 10.49 mV | measured |
| autozero_stability, phase margin | at least 60 deg | 105.0 deg (ff_hot) | 105.0 to 107.5 deg | met |
| preamp_noise over the sense window, an estimate from .noise | stretch | 1.09 mV at tt | 0.97 to 1.34 mV | measured |
| read_snm at 1.62 V, mean minus 3 sigma of 40 seeds | at least 60 mV | 327 mV (sf_cold) | | met |
| retention_slow at 1.8 V, mean minus 3 sigma of 40 seeds | at least 0.5 V | 0.538 V (ss_cold) | | met, with little margin at ss_cold |
| retention_fast at 1.8 V, 1 us ramp, mean minus 3 sigma of 40 seeds | stretch | 0.640 V (tt) | | measured |
| standby_current at ff_hot | stretch, at most 3 uA | 21.7 uA | | missed; the array's leakage |
| wake_read, errors in the first accepted read after sleep (project row) | 0 | 0 | 0 at every corner | met |
| wake_split in that read (project row) | at most 25 mV | 24.04 mV (ff_hot) | 23.63 to 24.04 mV | met |
| autozero_settling to 1 % of a 20 mV step (project row) | at most 2 ns | 2.35 ns (ss_cold) | 1.51 to 2.35 ns | missed at ss_cold and sf_cold, on the pending list |

In the run of commit 90b5853 one of the 200 retention runs (ss_cold, sample 8) gave no value, because its cell never flipped on the 1 us ramp and the measurement found no step. The measurement now reads the storage nodes in that case and prints the ramp down to 0.05 V as a lower bound (design-failure note 'Retention step finder missed real flips'); in the run of commit 1357368 that bound stood for that one run. The sequencer rows and model_agreement have no bench yet and stand on the pending list.

macro_pattern in that run, per corner: 512 correct bits, 132 reads, and

| Corner | access_ns | energy_pj | CPU minutes |
|---|---|---|---|
| tt | 3.92 | 5.58 | 47.0 |
| ss_cold | 4.10 | 4.14 | 47.7 |
| ff_hot | 3.89 | 7.95 | 46.9 |
| sf_cold | 4.01 | 4.01 | 47.9 |
| fs_hot | 4.04 | 4.86 | 46.0 |

The CPU minutes are ngspice's own total analysis time of each run. The bench's time-out is 100 minutes.

Every figure above is from the schematic netlists with junction areas on every device and estimated wire loads. The sense slice is not drawn yet, so the rows that the specification sets on the extracted slice (read_25mv, access_time) are measured on its schematic until the layout exists. The sequencer's own energy is not counted yet: macro_pattern prints energy_pj for the macro's transistors on their own supply, and seq_energy_pj will be printed beside it once the routed sequencer is simulated as kit cells. Until then the figure leaves out the sequencer.

Use
---

The project needs `signoff`, the sign-off command of this workplace. It judges the benches against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

It also needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Python 3 with pip, and the SKY130 PDK under PDK_ROOT. Each make target that runs Python installs the packages in requirements.txt (numpy and pytest) first, so both commands below work alone on a fresh machine.

The main job, the whole macro writing and reading its pattern at the typical corner:

    make macro

The tests (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs the tools that are missing, builds the sequencer from source and calls `make test`. `make runtime-study CORNER=tt` runs macro_pattern's solver options against ngspice's default tolerances on a short march (design-failure note 'Macro pattern run time').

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
