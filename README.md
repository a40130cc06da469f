fagus-sense
===========

fagus-sense is a 64-word by 4-bit synchronous SRAM macro on SKY130 for automotive and industrial microcontrollers. Its sense amplifiers store their own offset on cap_mim_m3_1 coupling capacitors while the bitlines precharge, so each one reads a 25 mV bitline split at every corner from 1.62 to 1.98 V and -40 to 125 C.

The 256 cells form 16 rows of 16 columns. Bit b of word w sits in column 4b + w, so one sense slice under four columns serves one data bit. A read or a write takes a frame of four 2 ns clock periods. The sequencer is synthesisable SystemVerilog, and everything else is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The sense slice is drawn in Magic from the kit's device generators, and every bench that holds the slice simulates its extracted netlist.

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

Figures from `signoff run` on signoff/fagus.toml and signoff/sense_slice.toml in the CI run of commit 6cd5a45 (`.ci/run` on a clean clone beside a copy of the shared folder, 8 cores, 22.5 minutes of wall time), at the five corners of the specification unless a row names fewer. Worst is the worst corner, or the worst sample where the row takes each sample.

The drawn slice's extracted netlist (C only) replaces the slice in macro_pattern, macro_standby, slice_read, slice_wake, read_timing and phase_timing, while the array, decoder, read timer, phase drivers and bias stay schematic. signoff labels such a row "on the schematic" because the bench holds schematic cells beside the extracted slice. sa_offset and sa_loop run the amplifier's schematic, as the specification sets its offset on the schematic.

| Row | Limit | Worst | Range over corners | Status |
|---|---|---|---|---|
| function_typical, correct bits of 512 at tt | at least 512 | 512 | | met, extracted slice |
| function_corners, correct bits of 512 | at least 512 | 512 | 512 at every corner | met, extracted slice |
| access_time, clock edge to valid Q | at most 5 ns | 4.63 ns (ss_cold) | 4.03 to 4.63 ns; 4.20 ns at tt | met, extracted slice |
| read_energy per word at tt | at most 3.5 pJ | 3.964 pJ | | missed, extracted slice; pending (note 'Read energy on the extracted slice') |
| read_25mv, read errors of 40 seeds | 0 | 0 | 0 at every corner | met, extracted slice |
| read_split at sense enable | at most 25 mV | 24.75 mV (tt) | 23.45 to 24.75 mV | met, extracted slice |
| sa_offset after compensation, sigma of 40 seeds | at most 4 mV | 2.18 mV (ss_cold) | 1.41 to 2.18 mV | met, schematic |
| sa_offset_tt, the same at tt alone, for the auto-zero fault (project row) | at most 4 mV | 1.41 mV | | met, schematic |
| sa_offset_raw before compensation, sigma of 40 seeds | stretch | 10.51 mV (ss_cold) | 8.29 to 10.51 mV | measured, schematic |
| slice_offset after compensation, sigma of 40 seeds at tt (sense_slice.toml) | at most 4 mV | 2.70 mV | | met, extracted slice |
| slice_offset_corners, the same at tt, ss_cold and fs_hot (project row) | at most 4 mV | 3.92 mV (ss_cold) | 2.70 to 3.92 mV | met, extracted slice |
| slice_offset_band, mean plus and minus 3 sigma (project row) | -12 to 12 mV | -13.42 mV (fs_hot) | -13.42 to 10.08 mV; -13.41 mV at ss_cold | missed at fs_hot and ss_cold; pending (note 'Slice offset: preamplifier gain lost to the drawn output wiring') |
| slice_offset_nominal, mismatch off | stretch | -1.24 mV at tt | -1.84 to -1.24 mV | measured, extracted slice |
| slice_offset_schematic, the same deck on the schematic slice | stretch | 0.02 mV at tt | -0.04 to 0.06 mV | measured, schematic |
| autozero_stability, phase margin | at least 60 deg | 92.2 deg (sf_cold) | 92.2 to 97.3 deg | met |
| preamp_noise over the sense window, an estimate from .noise | stretch | 1.14 mV at tt | 0.95 to 1.41 mV | measured |
| read_snm at 1.62 V, mean minus 3 sigma of 40 seeds | at least 60 mV | 391 mV (sf_cold) | 391 to 510 mV | met |
| read_snm_tt, the same at tt alone, for the cell sizing fault (project row) | at least 60 mV | 430 mV | | met |
| retention_slow at 1.8 V, mean minus 3 sigma of 40 seeds | at least 0.5 V | 0.727 V (ff_hot) | | met |
| retention_slow_lowest, the lowest of the same 40 seeds (project row) | stretch, at least 0.5 V | 0.836 V (tt, sample 15) | | met |
| retention_fast at 1.8 V, 1 us ramp, mean minus 3 sigma of 40 seeds | stretch | 1.49 V (tt) | | measured |
| standby_current at ff_hot | stretch, at most 3 uA | 5.54 uA | | missed; the array's leakage |
| wake_read, errors in the first accepted read after sleep (project row) | 0 | 0 | 0 at every corner | met, extracted slice |
| wake_split in that read (project row) | at most 25 mV | 24.05 mV (fs_hot) | 23.58 to 24.05 mV | met, extracted slice |
| autozero_settling to 1 % of a 20 mV step (project row) | at most 2 ns | 1.89 ns (ss_cold) | 1.10 to 1.89 ns | met |
| preamp_overshoot, preamplifier outputs above the supply in the 25 mV reads, 40 seeds (project row) | at most 0.2 V | 0.023 V (ss_cold) | | met, extracted slice |
| preamp_overshoot_normal, the same on read_timing's normal read, 20 seeds (project row) | at most 0.2 V | 0.014 V (ss_cold, sample 13) | | met, extracted slice |
| normal_split at sense enable of a normal read, 20 seeds (project row) | at least 50 mV | 123.3 mV (fs_hot, sample 3) | 123.3 to 318.5 mV | met, extracted slice |
| typical_swing of the read bitline at tt (project row) | stretch, at most 300 mV | 222.8 mV | | met, extracted slice |
| phase_order_read, least gap of a read's first edge (project row) | at least 0 ps | 97.1 ps (ff_hot) | 97.1 to 206.4 ps | met, extracted slice |
| phase_order_write, least gap of a write's first edge (project row) | at least 0 ps | 78.7 ps (ff_hot) | 78.7 to 186.8 ps | met, extracted slice |
| sense_enable_delay, sequencer output to sae (project row) | at most 0.15 ns | 0.142 ns (ss_cold) | 0.078 to 0.142 ns | met, extracted slice |
| read_select_off, nmos column selects in a read frame (project row) | at most 100 mV | 3.6 mV (ff_hot) | | met, extracted slice |
| write_select_order, nmos select ahead of wde (project row) | at least 0 ps | 181.2 ps (ff_hot) | 181.2 to 360.4 ps | met, extracted slice |
| amp_read_energy, one slice's amplifier pin per read, mean of 40 seeds | stretch | 561 fJ at tt | | measured, extracted slice |
| model_agreement, model access time against the transistors, same die, 2 seeds | at most 15 % | 1.49 % (fs_hot) | 0.04 to 1.49 % | met, model and extracted slice |
| sae_to_q_error, the same from sae to Q (project row) | at most 15 % | 7.29 % (fs_hot) | 0.22 to 7.29 % | met, model and extracted slice |
| model_failure_rate at a 25 mV split over 10^6 reads | stretch | 0 | 0 on every die | measured, model |
| model_split_1e6, split for a 1e-6 failure rate on the die | stretch | 13.33 mV (fs_hot) | 6.87 to 13.33 mV | measured, model |
| sequencer_bench, failures of the self-checking testbench | 0 | 0 | | met, RTL around the model |
| sequencer_reset, unknown outputs after reset | 0 | 0 | | met, RTL |
| sequencer_setup_slack, slow and fast libraries, 5 % derate | at least 0 ns | -0.660 ns (ss_n40C_1v60) | -0.46 ns at ss_100C_1v60, +0.87 ns at ff_n40C_1v95 | missed; pending (note 'Sequencer setup slack at ss_n40C_1v60') |
| sequencer_hold_slack | at least 0 ns | 0.176 ns | | met, routed |
| sequencer_route, violations after detailed routing | 0 | 0 | | met, routed |
| sequencer_delay, slowest phase output at ss_cold, kit cells (project row) | at most 1.4 ns | 1.247 ns | | met, routed and extracted cells |
| sequencer_read_energy at tt, kit cells | stretch | 11.95 pJ | | measured, routed and extracted cells |
| bias_read_energy, the bias reference per read, mean of 40 seeds | stretch | 63 fJ at tt | | measured |

All four faults are caught in that run. The auto-zero switch gate on the wrong phase (tests/faults/autozero_phase.patch) gave 8.50 mV on sa_offset_tt against 4 mV. The pull-downs drawn with the pass gates' long channel and the pass gates at the minimum length (tests/faults/cell_sizes.patch) gave 57.5 mV on read_snm_tt against 60 mV, a narrow catch that any change to the cell must recheck. The preamplifier input finger drawn without its poly contact (tests/faults/preamp_contact.patch) failed lvs of sense_slice. Sense enable one period early (tests/faults/sae_early.patch) failed sequencer_bench with 8108 failures. The lowest retention samples at the other corners are ss_cold 1.118 V, ff_hot 0.877 V, sf_cold 1.063 V and fs_hot 0.910 V. The spread and its long upper tail come from the floating bitline of the ramp method (note 'Bitcell retention on the slow ramp').

macro_pattern in that run, per corner: 512 correct bits, 132 reads, and

| Corner | access_ns | energy_pj | CPU minutes |
|---|---|---|---|
| tt | 4.20 | 3.964 | 15.8 |
| ss_cold | 4.63 | 3.118 | 15.0 |
| ff_hot | 4.03 | 5.160 | 15.8 |
| sf_cold | 4.43 | 3.038 | 15.8 |
| fs_hot | 4.48 | 3.334 | 14.8 |

The CPU minutes are ngspice's own analysis time of each run (`rusage all`). The sequencer runs in the macro benches as RTL in d_cosim, with every output 1.4 ns after the clock, which is above the slowest output of the routed sequencer at every corner that seq_power ran. Its own energy, 11.95 pJ a read at tt from seq_power, is printed beside energy_pj and not folded into it.

Core-minutes of each bench in the same run, against the plan's lines (reference note 'CPU of each bench' has them by corner):

| Bench | Core-minutes | Plan line |
|---|---|---|
| macro_pattern | 78.0 | 80 |
| slice_read | 30.6 | 42 |
| sa_offset and the auto-zero fault | 14.2 + 3.1 | 28 |
| slice_offset (sense_slice.toml) | 9.8 | 15 |
| read_timing | 6.9 | 9 |
| model_check | 3.7 of ngspice, and the model's Icarus record | 10 |
| seq_bench, seq_flow and seq_power | 1.1 (flow) + 3.9 (seq_power) + Icarus | 10 |
| cell_srrv, phase_timing, macro_standby, slice_wake, cell_snm, sa_loop, the cell fault | 12.5 | 16 with DRC, LVS and extraction |

Drawn sense slice
-----------------

The slice is 18.48 um wide, four bitcell columns at the 4.62 um pitch that layout/column_pitch.rst estimates under the kit's logic rules, and 69.36 um tall (doc/sense_slice_layout.rst, with the floorplan, the ports and the extracted wiring). signoff/sense_slice.toml passes DRC in KLayout's deck and Magic's rules and an LVS match of 115 devices and 27 ports, and extracts 239.7 fF of wiring in 512 capacitors, none of them reduced. The preamplifier inputs carry 6.97 and 6.92 fF of wiring, the outputs 7.40 and 7.10 fF, and sae, pre_n and the selects couple nothing into the inputs or the plates.

The figures that moved between the schematic slice with its estimated loads and the extracted slice:

| Figure | Schematic slice | Extracted slice | Run |
|---|---|---|---|
| access_ns at tt / ss_cold | 3.94 / 4.18 | 4.20 / 4.63 | macro_pattern; schematic from the amplifier's final tt run and the CI run of f062181 |
| energy_pj at tt | 3.180 | 3.964 | macro_pattern at tt |
| energy_slice_pj at tt, four slices | 1.463 (earlier amplifier) | 2.208 | macro_pattern at tt; schematic from the CI run of f062181 |
| amp_energy_fj at tt, one slice | 381 | 561 | slice_read, 40 seeds |
| normal_split_mv at tt, nominal | 310.7 | 180.4 | read_timing --samples 0 |
| offset sigma at tt / ss_cold, 40 seeds | 1.41 / 2.18 (sa_offset) | 2.70 / 3.92 (slice_offset) | CI runs of f8a749e and 6cd5a45 |
| nominal offset at tt / ss_cold | 0.02 / -0.04 | -1.24 / -1.74 | slice_offset, mismatch off |
| preamplifier gain at sense enable, ss_cold | 3.47 | 2.03 | probe of the nominal slice_offset deck |

The data lines carry 10.4 fF of drawn wiring each and the plates 8.4 to 8.6 fF, which lowers the split that reaches the amplifier in a normal read; the amplifier's drawn wiring adds to its energy and slows its decision. The read energy and the offset band are on the pending list, with their causes and attempts in the notes 'Read energy on the extracted slice' and 'Slice offset: preamplifier gain lost to the drawn output wiring'.

Reference notes
---------------

| Note | Contents |
|---|---|
| doc/datasheet.rst | pins, timing, operation, results by corner and the main curves |
| doc/read_energy.md | the read energy by block against the plan's budget, and the cuts behind it |
| doc/sense_amp_offset.md | how sa_offset applies the read, the split shapes, and the offset residue by device group |
| doc/sense_slice_layout.rst | the drawn slice's floorplan, matching, ports and extracted wiring |
| doc/bench_cpu.md | each bench's core-minutes by corner against the plan's lines |
| doc/crossings.rst | the shortest benches at the four corner crossings |
| doc/design_review.rst | the design review table |
| doc/release_run.rst | the verdicts of `signoff run --release` on both configurations |
| doc/failures/ | one note for each design failure, with its cause and fix |

Use
---

The project needs `signoff`, the sign-off command of this workplace. It judges the benches against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

It also needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenSTA and its stock flow under FLOW_HOME, flock, Python 3 with pip, and the SKY130 PDK under PDK_ROOT. Each make target that runs Python installs the packages in requirements.txt (numpy and pytest) first, so both commands below work alone on a fresh machine.

The main job, the whole macro writing and reading its pattern at the typical corner:

    make macro

The tests (pytest, then `signoff run` on both configurations in signoff/, the drawn slice's beside the macro's, then the pending list):

    make test

`.ci/run` installs the tools that are missing and calls `make test`, which builds the sequencer's simulations and the slice's GDS from source. The seq_flow bench takes the sequencer through the stock flow into build/seq_flow, and seq_power simulates that routed netlist. The studies behind the figures below are make targets that CI does not run:

| Target | What it runs |
|---|---|
| `make runtime-study CORNER=tt` | macro_pattern's solver options against ngspice's default tolerances on a short march (design-failure note 'Macro pattern run time') |
| `make read-window` | nominal read_timing runs at every corner and crossing, typed out as sa_offset's table of read word lines |
| `make residue-study` | the offset residue by device group, scratch runs with mismatch off |
| `python3 scripts/retention_study.py CORNER...` | the slow-ramp retention with one threshold offset at a time (note 'Bitcell retention on the slow ramp') |
| `make layout-plot` | doc/sense_slice.png from the slice's GDS |
| `make datasheet-plots` | the datasheet's curves in doc/ from the last `signoff run` on fagus.toml (needs matplotlib, which it installs) |
| `make seq-flow` | the sequencer through the stock OpenROAD flow into build/seq_flow |

The corner crossings of the specification's ranges (fast and hot at 1.62 V, slow and cold at 1.98 V, and the kit's passives against its transistors) are corners of signoff/crossings/crossings.toml and, for the drawn slice, signoff/crossings/slice_crossings.toml, which CI never runs. doc/crossings.rst gives each run's command and figures. `python3 -m meas.bench_cpu build/signoff/fagus/spec CORNER...` sums each bench's core-minutes by corner from the last line that every deck prints.

Layout of the tree
------------------

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/array.spice is typed out by scripts/gen_array.py |
| rtl/ | the sequencer, and the thin wrapper that d_cosim runs in the benches |
| model/ | the real-number model of a read, which model_check and the sequencer's testbench run in Icarus |
| flow/ | the sequencer's settings and script for the stock OpenROAD flow |
| layout/ | the Magic script that draws the sense slice, and the column pitch it is drawn to |
| benches/ | ngspice testbenches; the pattern stimulus and the slice column loads are typed out by scripts/ |
| meas/ | Python measurements that a deck cannot make, with their tests in tests/ |
| signoff/ | the macro's configuration (fagus.toml) and the drawn slice's (sense_slice.toml), the locked limits they include, the pending list, and the crossings' configuration in signoff/crossings/ |
| scripts/ | generators of the typed-out netlists and tables, and the studies |
| doc/ | the datasheet, the reference notes, the design review table and one note for each design failure |
