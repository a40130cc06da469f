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

Figures from `signoff run` on signoff/fagus.toml and signoff/sense_slice.toml in the CI run of commit f8a749e (`.ci/run` on a clean clone beside a copy of the shared folder, 8 cores, 33.7 minutes of wall time; the run of a7e0b64 before it, with the read window not yet remade, took 30.3 minutes), at the five corners of the specification unless a row names fewer. Worst is the worst corner, or the worst sample where the row takes each sample.

The drawn slice's extracted netlist (C only) replaces the slice in macro_pattern, macro_standby, slice_read, slice_wake, read_timing and phase_timing, while the array, decoder, read timer, phase drivers and bias stay schematic. signoff labels such a row "on the schematic" because the bench holds schematic cells beside the extracted slice. sa_offset and sa_loop run the amplifier's schematic, as the specification sets its offset on the schematic.

| Row | Limit | Worst | Range over corners | Status |
|---|---|---|---|---|
| function_typical, correct bits of 512 at tt | at least 512 | 512 | | met, extracted slice |
| function_corners, correct bits of 512 | at least 512 | 512 | 512 at every corner | met, extracted slice |
| access_time, clock edge to valid Q | at most 5 ns | 4.63 ns (ss_cold) | 4.03 to 4.63 ns; 4.20 ns at tt | met, extracted slice |
| read_energy per word at tt | at most 3.5 pJ | 3.964 pJ | | missed, extracted slice; pending (note 'Read energy on the extracted slice') |
| read_25mv, read errors of 40 seeds | 0 | 0 | 0 at every corner | met, extracted slice |
| read_split at sense enable | at most 25 mV | 24.73 mV (fs_hot, sample 13) | 23.62 to 24.73 mV | met, extracted slice |
| sa_offset after compensation, sigma of 40 seeds | at most 4 mV | 2.18 mV (ss_cold) | 1.41 to 2.18 mV | met, schematic |
| sa_offset_tt, the same at tt alone, for the auto-zero fault (project row) | at most 4 mV | 1.41 mV | | met, schematic |
| sa_offset_raw before compensation, sigma of 40 seeds | stretch | 10.51 mV (ss_cold) | 8.51 to 10.51 mV | measured, schematic |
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
| preamp_overshoot, preamplifier outputs above the supply in the 25 mV reads, 40 seeds (project row) | at most 0.2 V | 0.022 V (ss_cold, sample 29) | | met, extracted slice |
| preamp_overshoot_normal, the same on read_timing's normal read, 20 seeds (project row) | at most 0.2 V | 0.014 V (ss_cold, sample 13) | | met, extracted slice |
| normal_split at sense enable of a normal read, 20 seeds (project row) | at least 50 mV | 123.3 mV (fs_hot, sample 3) | 123.3 to 318.5 mV | met, extracted slice |
| typical_swing of the read bitline at tt (project row) | stretch, at most 300 mV | 222.8 mV | | met, extracted slice |
| phase_order_read, least gap of a read's first edge (project row) | at least 0 ps | 97.1 ps (ff_hot) | 97.1 to 206.4 ps | met, extracted slice |
| phase_order_write, least gap of a write's first edge (project row) | at least 0 ps | 78.7 ps (ff_hot) | 78.7 to 186.8 ps | met, extracted slice |
| sense_enable_delay, sequencer output to sae (project row) | at most 0.15 ns | 0.142 ns (ss_cold) | 0.078 to 0.142 ns | met, extracted slice |
| read_select_off, nmos column selects in a read frame (project row) | at most 100 mV | 3.6 mV (ff_hot) | | met, extracted slice |
| write_select_order, nmos select ahead of wde (project row) | at least 0 ps | 181.2 ps (ff_hot) | 181.2 to 360.4 ps | met, extracted slice |
| amp_read_energy, one slice's amplifier pin per read, mean of 40 seeds | stretch | 561 fJ at tt | | measured, extracted slice |
| bias_read_energy, the bias reference per read, mean of 40 seeds | stretch | 63 fJ at tt | | measured |

The sequencer rows and model_agreement have no bench yet and stand on the pending list.

All three faults are caught in that run. The auto-zero switch gate on the wrong phase (tests/faults/autozero_phase.patch) gave 8.50 mV on sa_offset_tt against 4 mV. The pull-downs drawn with the pass gates' long channel and the pass gates at the minimum length (tests/faults/cell_sizes.patch) gave 57.5 mV on read_snm_tt against 60 mV, a narrow catch that any change to the cell must recheck. The preamplifier input finger drawn without its poly contact (tests/faults/preamp_contact.patch) failed lvs of sense_slice, with one more nfet and one more net in the layout. The lowest retention samples at the other corners are ss_cold 1.118 V, ff_hot 0.877 V, sf_cold 1.063 V and fs_hot 0.910 V. The spread and its long upper tail come from the floating bitline of the ramp method (note 'Bitcell retention on the slow ramp').

macro_pattern in that run, per corner: 512 correct bits, 132 reads, and

| Corner | access_ns | energy_pj | CPU minutes |
|---|---|---|---|
| tt | 4.20 | 3.964 | 22.0 |
| ss_cold | 4.63 | 3.118 | 21.5 |
| ff_hot | 4.03 | 5.160 | 21.5 |
| sf_cold | 4.43 | 3.038 | 22.9 |
| fs_hot | 4.48 | 3.334 | 21.2 |

The CPU minutes are ngspice's own total analysis time of each run (`rusage all`), in a CI run that kept ten simulations on eight cores for its first eight minutes. With three other simulations on the machine, `signoff sim signoff/fagus.toml macro_pattern --corner tt -j 1` on the same circuit printed 15.0 CPU minutes, and an earlier drawing of the slice run alone printed 13.3, against 14.6 on the schematic slice in the CI run of f062181. The bench's time-out is 100 minutes. The deck's solver options were chosen on a short march against ngspice's default tolerances (design-failure note 'Macro pattern run time').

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
| offset sigma at tt / ss_cold, 40 seeds | 1.41 / 2.18 (sa_offset) | 2.70 / 3.92 (slice_offset) | CI run of f8a749e |
| nominal offset at tt / ss_cold | 0.02 / -0.04 | -1.24 / -1.74 | slice_offset, mismatch off |
| preamplifier gain at sense enable, ss_cold | 3.47 | 2.03 | probe of the nominal slice_offset deck |

The data lines carry 10.4 fF of drawn wiring each and the plates 8.4 to 8.6 fF, which lowers the split that reaches the amplifier in a normal read; the amplifier's drawn wiring adds to its energy and slows its decision. The read energy and the offset band are on the pending list, with their causes and attempts in the notes 'Read energy on the extracted slice' and 'Slice offset: preamplifier gain lost to the drawn output wiring'.

Read energy
-----------

Each block of the core has its own supply in macro_pattern, and the bench prints its energy over every read's 8 ns frame beside energy_pj. The budget lines are those of the plan's energy table; the three amplifier lines are one supply pin.

| Block and plan line | Budget | First cut | Commit 005b2b8 | Schematic slice, tt (f062181) | Extracted slice, tt (a7e0b64) | Change behind the cut |
|---|---|---|---|---|---|---|
| bitlines, data lines and precharge (energy_precharge_pj) | 0.4 pJ | 1.2 pJ, estimated for full swing | 0.314 pJ | 0.328 pJ | 0.342 pJ | a read timer ends each read's word line on a replica bitline, the pass gate is 1.0 um long, and the precharge pull-ups are 0.6 um with a recovery pulse in the write driver |
| tails and reference, auto-zero switches and boost, StrongARM and latches (energy_slice_pj and energy_bias_pj) | 0.8 + 0.3 + 0.35 pJ | 2.46 pJ, estimated and measured | 2.120 pJ | 1.463 + 0.063 pJ | 2.208 + 0.064 pJ | tails from 36.5 uA to 17 uA at tt, the boost removed and 1.5 um switches, the StrongARM resetting on its own decision, a keeper in place of the tail latch, minimum output latch |
| decoder, word line and read timer (energy_decoder_pj) | 0.3 pJ | 0.25 pJ, estimated | 0.828 pJ | 0.553 pJ | 0.553 pJ | a two-cell replica with a smaller dummy row and stop nand, row drivers sized to the shorter pass gate's word line |
| phase drivers, column selects and isolation (energy_phase_pj) | 0.6 pJ | 1.15 pJ, measured | 1.097 pJ | 0.740 pJ | 0.797 pJ | final stages sized to measured loads, nmos column selects raised only in writes, the smaller precharge gates on pre_n |
| array (energy_array_pj) | | | 0.000 pJ | 0.000 pJ | 0.000 pJ | |
| total (energy_pj) | 2.75 pJ | 5.58 pJ, measured | 4.358 pJ | 3.147 pJ | 3.964 pJ | |

The column of commit 005b2b8 is macro_pattern at tt after the read timer and the first amplifier and phase-driver cuts, and before the last round. The read timer is described in the note 'Read timer and cell read current', and each cut has its figures in a design-failure note ('Phase driver energy', 'Sense amplifier: read energy over its share', 'Read timer: split margin at sf_cold with a small replica'). The decoder line is over its budget because the plan's 0.25 pJ estimate had neither the long pass gate's gate load on the word line nor the read timer. The three amplifier lines together are 1.53 pJ against 1.45 pJ. On the schematic slice the read was 0.35 pJ under the limit, not the 0.75 pJ that the plan's total aimed at. On the extracted slice the amplifiers' pin rises by 0.74 pJ, from the wiring of the nets that switch in every read, and the read is 0.46 pJ over the limit (note 'Read energy on the extracted slice'). The phase drivers' line moved little, because the core's estimated phase wires across the slices were removed when each slice's extraction began to carry its share.

Sense amplifier offset
----------------------

sa_offset is a command bench. benches/sa_offset.py writes benches/sa_offset.sp under the corner's models and seed, with the read word line of that corner, and runs it. The deck applies the whole frame: a full-swing write of the same bit, the column select, the auto-zero release and then the read. The split comes from a read cell (the bitcell, with its own mismatch) whose word line follows the corner's read word line. Its bitline current, less that of its other pass gate, is scaled by the search's parameter and drawn from one bitline of column 0 by a current-controlled source. The split therefore rises while the read timer holds the word line open and is then held on the bitline and data lines until sense enable. The trim search runs on the data-line split at sense enable, and the offset before compensation is taken on the same amplifier with auto-zero held open and both inputs reset to the auto-zero point.

A deck is given no corner name, so the word line is taken from a table. benches/read_window.csv holds, for each corner, the read word line's 10, 50 and 90 % crossings against sense enable at half supply, from a nominal read_timing run (decoder row, read timer and phase drivers). `make read-window` types it out again with scripts/gen_read_window.py, and it must be remade whenever the read path changes. Building the read window in the deck from the read timer, a decoder row and the phase drivers would follow each die's own window, but it would add those circuits to each of the searches' 20 transients, and the whole offset run has about 7.5 s. The die's own cell current still shapes the split.

The bench prints the bitline split at 0.1, 0.2, 0.3, 0.5 and 1.0 ns after the word line's rise, in percent of the split at sense enable, for a reference split in its first transient. read_timing's rows are its nominal runs at commit 8e3ae1a (`signoff sim signoff/fagus.toml read_timing --corner C --samples 0`) and sa_offset's the mean of its 40 seeds in the CI run of commit f062181, with the same circuits:

| Corner | Bench | 0.1 ns | 0.2 ns | 0.3 ns | 0.5 ns | 1.0 ns |
|---|---|---|---|---|---|---|---|
| tt | read_timing | 28 | 86 | 137 | 106 | 101 |
| tt | sa_offset | 20 | 75 | 129 | 109 | 100 |
| ss_cold | read_timing | 12 | 47 | 83 | 146 | 100 |
| ss_cold | sa_offset | 8 | 38 | 77 | 132 | 100 |
| ff_hot | read_timing | 45 | 115 | 135 | 105 | 102 |
| ff_hot | sa_offset | 31 | 107 | 137 | 107 | 102 |
| sf_cold | read_timing | 20 | 67 | 120 | 138 | 100 |
| sf_cold | sa_offset | 12 | 49 | 104 | 126 | 100 |
| fs_hot | read_timing | 14 | 52 | 89 | 123 | 101 |
| fs_hot | sa_offset | 11 | 46 | 85 | 121 | 100 |

The bench's split trails read_timing's by 3 to 18 points of its final value over the first 200 ps, and overshoots up to 14 points less at ss_cold and sf_cold. The cause was not traced. Both then settle to the same final split, and the hold before sense enable, which sets the preamplifier's gain, is the same in both benches.

Offset over 40 seeds in the CI run of commit f062181. The columns "ramp" are the CI run of commit 94373cd, whose split was a current ramp from 1.6 ns into the frame to sense enable.

| Corner | After, ramp | After, read window | Before, ramp | Before, read window |
|---|---|---|---|---|
| tt | 1.93 | 1.72 | 9.67 | 8.56 |
| ss_cold | 1.95 | 2.10 | 9.49 | 10.20 |
| ff_hot | 2.02 | 1.76 | 10.01 | 8.82 |
| sf_cold | 1.87 | 1.82 | 9.56 | 9.41 |
| fs_hot | 2.56 | 2.42 | 9.63 | 9.11 |

The offset compensation search covers plus and minus 40 mV in 9 steps (0.16 mV) and the raw search plus and minus 80 mV in 8 steps (0.63 mV). Each step is under a tenth of the sigma that its search estimates, and an error spread evenly over one step adds about 0.05 mV in quadrature to a sigma near 2 mV. The final run at the search's midpoint was dropped, and the split that decides is the mean of the data-line splits of the last runs on either side. The deck keeps ngspice's default solver options. In the CI run of commit f062181 the 40 runs of a corner took 3.6 to 4.1 core-minutes, 5.4 to 6.1 s a run, against about 8.2 s a run for the ramp deck (section CPU of each bench).

The residue after compensation is broken down by device group with `make residue-study`, which runs scripts/residue_study.py at tt and fs_hot (`CORNERS="tt ss_cold ff_hot sf_cold fs_hot"` for all five). Its runs are scratch runs under build/residue/ with the kit's mismatch switched off. Each starts from the nominal deck that `signoff sim signoff/fagus.toml sa_offset --corner C --samples 0` writes, drops the raw search, and narrows the compensated search to plus and minus 16 mV in 12 steps (8 uV). One device of each pair is then offset by the pair's difference sigma, which is sqrt 2 times the sigma of one device: a voltage source in series with its gate for a MOS, a longer load resistor, or a wider coupling cap. Both signs are run, and the term is half the difference of the two offsets. The mean of the two moved from the nominal offset by no more than 0.02 mV in any group at any corner, so every term is linear at this size. The plate equalizer (xeq) has no counterpart, because it is one device across both plates, so it was given the sigma of one device.

The sigmas are the kit's, from its combined continuous models. A MOS threshold carries sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV um) or sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856 mV um) of models_global.spice over sqrt(W L), and the nfet's delvto in models_fet.spice scales it further with W and L. The resistor body carries sw_mm_sky130_fd_pr__res_high_po (2.06 %) over sqrt(W L) and its head sw_mm_sky130_fd_pr__res_generic_po_head (6.3 %) over sqrt(W), in models_resistors.spice. The MIM cap carries sw_mm_cmim (0.47 %) over the square root of its area grown by sw_cap_mim_dw, in models_capacitors.spice. The script checks them with one device of each size over seeds 1 to 40 at each corner, taking the threshold as the gate voltage at 100 nA W/L and 50 mV drain bias. The tt column is below.

| Device | W / L, um | Used as | Sigma, kit | Sigma, 40 seeds at tt |
|---|---|---|---|---|
| nfet_01v8 | 4 / 0.3 | xm1, xm2 | 3.96 mV | 3.96 mV |
| nfet_01v8 | 3.75 / 0.4 | xsa1, xsa2 | 3.37 mV | 3.26 mV |
| nfet_01v8 | 1 / 0.15 | xsn1, xsn2, mux nmos | 20.41 mV | 20.82 mV |
| nfet_01v8 | 0.42 / 0.15 | decision buffer nmos | 55.45 mV | 65.19 mV |
| pfet_01v8 | 3 / 0.15 | xeq | 8.73 mV | 6.82 mV |
| pfet_01v8 | 2 / 0.15 | xisop, xison | 10.69 mV | 10.19 mV |
| pfet_01v8 | 1.5 / 0.15 | xazp, xazn | 12.35 mV | 10.64 mV |
| pfet_01v8 | 1 / 0.15 | xsp1, xsp2, mux pmos | 15.12 mV | 13.73 mV |
| pfet_01v8 | 0.84 / 0.15 | decision buffer pmos | 16.50 mV | 12.74 mV |
| pfet_01v8 | 0.6 / 0.15 | precharge pull-ups | 19.52 mV | 19.93 mV |
| pfet_01v8 | 0.5 / 0.15 | xsr1 to xsr4 | 21.38 mV | 19.58 mV |
| pfet_01v8 | 0.42 / 0.15 | plate holders | 23.33 mV | 24.71 mV |
| res_high_po_0p35 | 0.35 / 55 | xrln, xrlp | 0.483 % | 0.444 % |
| cap_mim_m3_1 | 4.16 / 4.16 | xcp, xcn | 0.109 % | 0.129 % |

Forty seeds estimate a sigma to about 11 %. Nine sizes lie within 10 % of the kit's figure, the 1.5 um pmos is 14 % low, and four are 18 to 23 % off (the 0.42 um nmos and the cap high, the 0.84 and 3 um pmos low). The perturbations use the kit's figures.

Terms in mV, referred to the data-line split like the offset, and each group's share of the root-sum-square's variance at tt and fs_hot. The search step leaves terms under 0.01 mV unresolved.

| Group | tt | ss_cold | ff_hot | sf_cold | fs_hot | Share at tt | Share at fs_hot |
|---|---|---|---|---|---|---|---|---|
| StrongARM cross-coupled nmos (xsn1, xsn2) | 1.17 | 1.40 | 1.15 | 1.26 | 1.64 | 44.9 % | 44.1 % |
| StrongARM input pair (xsa1, xsa2) | 0.92 | 1.19 | 0.98 | 1.01 | 1.34 | 28.0 % | 29.6 % |
| preamplifier pair (xm1, xm2) | 0.81 | 1.06 | 0.82 | 0.92 | 1.15 | 21.7 % | 21.7 % |
| auto-zero switches (xazp, xazn) | 0.39 | 0.44 | 0.47 | 0.36 | 0.47 | 5.0 % | 3.7 % |
| preamplifier loads (xrln, xrlp) | 0.08 | 0.08 | 0.12 | 0.06 | 0.18 | 0.2 % | 0.6 % |
| StrongARM cross-coupled pmos (xsp1, xsp2) | 0.04 | < 0.01 | 0.22 | < 0.01 | 0.13 | 0.1 % | 0.3 % |
| decision buffer pmos (xda_p, xdb_p) | 0.04 | 0.02 | 0.04 | < 0.01 | 0.04 | | |
| StrongARM output resets (xsr1, xsr2) | 0.03 | 0.03 | 0.01 | 0.03 | 0.01 | | |
| coupling caps (xcp, xcn) | 0.02 | 0.02 | 0.03 | 0.01 | 0.03 | | |
| column 0 mux pmos (xp0, xpb0) | < 0.01 | 0.05 | < 0.01 | 0.03 | < 0.01 | | |
| column 0 precharge pull-ups (xpull_bl, xpull_blb) | < 0.01 | 0.03 | < 0.01 | 0.02 | < 0.01 | | |
| isolation pmos (xisop, xison) | < 0.01 | 0.02 | < 0.01 | 0.01 | 0.02 | | |
| decision buffer nmos (xda_n, xdb_n) | < 0.01 | 0.02 | < 0.01 | 0.01 | 0.01 | | |
| StrongARM inner resets (xsr3, xsr4) | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | | |
| plate holders (xholdp, xholdn) | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | | |
| column 0 mux nmos (xn0, xnb0) | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | | |
| plate equalizer (xeq), one device | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | | |
| root-sum-square | 1.74 | 2.17 | 1.80 | 1.89 | 2.46 | | |
| sigma of 40 seeds, after compensation | 1.72 | 2.10 | 1.76 | 1.82 | 2.42 | | |

The root-sum-square lies 1 to 4 % above the sigma of 40 seeds at every corner, so the groups above account for the measured residue. The 40-seed sigmas at tt and fs_hot were run again for this comparison with `signoff sim signoff/fagus.toml sa_offset --corner C --samples 40` and repeat the table above, and those at the other three corners are taken from it. Devices common to both sides (the tail, the StrongARM tail and the enable switches), the output latch, the read cell, the write driver, the bias and the precharge equalizer of column 0 were not offset. The nominal offset of the study's own run is 0.07 mV at tt, 0.08 mV at fs_hot, 0.01 mV at ff_hot, 0.13 mV at sf_cold and 0.51 mV at ss_cold. It is a systematic offset and is in no sigma.

The largest term at every corner is the StrongARM's cross-coupled nmos pair, with 41 to 45 % of the variance, and it and the two input pairs together hold about 95 %. At W 1 um and L 0.15 um each of these devices has a threshold sigma of 20.4 mV, six times that of the StrongARM input pair. Drawing them at W 2 um and L 0.3 um would cut that sigma to about 6.2 mV by the kit's figures, and if the term follows the sigma, the term at fs_hot would fall from 1.64 to about 0.50 mV and the root-sum-square from 2.46 to about 1.91 mV. The cost is four times their gate area and about four times their capacitance on the StrongARM's internal nodes, which slows its regeneration and adds to the decision time within the access path and to the latch's energy. Simulated, that size slowed the decision enough to raise the offset at ss_cold, so the pair was drawn at W 2 um and L 0.15 um instead (note 'StrongARM cross-coupled pair'). The study above is of the first size.

CPU of each bench
-----------------

Core-minutes in the CI run of commit f8a749e, by corner, from `python3 -m meas.bench_cpu build/signoff/fagus/spec tt ss_cold ff_hot sf_cold fs_hot` and the same on build/signoff/sense_slice/spec. Every deck ends with ngspice's `rusage`, and each run's time is the elapsed time that ngspice printed last, with one run a core. The faults' runs are summed the same way from build/signoff/NAME/faults/FAULT/run/spec. sense_slice.toml runs beside fagus.toml with two cores, so for its first eight minutes ten simulations share the eight cores and every elapsed time in that stretch is inflated by about a quarter. The plan's lines are those for the extracted slice.

| Bench | Runs | tt | ss_cold | ff_hot | sf_cold | fs_hot | Total | Plan line |
|---|---|---|---|---|---|---|---|---|
| macro_pattern | 5 | 22.39 | 21.84 | 21.93 | 23.23 | 21.65 | 111.04 | 80, at most 16 a corner |
| slice_read | 200 | 16.80 | 13.93 | 15.14 | 15.48 | 11.57 | 72.93 | 42 |
| sa_offset | 200 | 5.25 | 5.41 | 6.30 | 5.25 | 5.90 | 28.11 | 28 with its fault |
| autozero_phase fault, sa_offset | 40 | 9.78 | | | | | 9.78 | |
| slice_offset (sense_slice.toml) | 123 | 4.89 | 4.74 | | | 4.85 | 14.48 | 15 |
| read_timing | 101 | 2.39 | 2.52 | 2.26 | 2.69 | 2.16 | 12.00 | 9 |
| cell_srrv | 200 | 1.79 | 1.95 | 2.22 | 1.76 | 1.38 | 9.10 | 16 for these seven, DRC, LVS, extraction and the other faults |
| phase_timing | 5 | 0.79 | 0.79 | 0.71 | 0.63 | 0.78 | 3.71 | |
| macro_standby | 1 | | | 2.60 | | | 2.60 | |
| slice_wake | 5 | 0.32 | 0.31 | 0.21 | 0.31 | 0.26 | 1.40 | |
| cell_snm | 200 | 0.32 | 0.19 | 0.20 | 0.22 | 0.17 | 1.10 | |
| cell_sizes fault, cell_snm | 40 | 0.24 | | | | | 0.24 | |
| sa_loop | 5 | 0.05 | 0.03 | 0.02 | 0.04 | 0.02 | 0.16 | |
| total | 1125 | | | | | | 266.65 | 210 |

DRC, LVS and extraction of the slice took 20 s, 1 s and 1 s of the same run, and the layout fault's LVS 5 s. fagus.toml's spec check took 1862 s and its faults 156 s, and the whole `.ci/run` 33.7 minutes of wall time. The run of a7e0b64, on the same circuits with the older read window, took 30.3 minutes and 242.7 core-minutes, so the spread from run to run on this machine is again some 10 %. The CI run of f062181 on the schematic slice took 149.7 core-minutes and 20.2 minutes. The growth is in the benches that hold the slice: macro_pattern, slice_read and read_timing run 50 to 90 % longer on the extracted slice, against the 10 % that the plan allowed, and read_timing now runs 20 seeds at every corner. A nominal slice_read run at tt took 12.7 s of wall time on the idle machine. The extracted netlist is not reduced, so every one of its 239.7 fF is simulated. CI time stands on the pending list until these benches are brought back to their lines.

Every figure above comes from netlists with junction areas on every device. The slice is its extracted netlist in every bench that holds it, and the other blocks keep their schematics with estimated wire loads. The sequencer's own energy is not counted yet: macro_pattern prints energy_pj for the macro's transistors on their own supply, and seq_energy_pj will be printed beside it once the routed sequencer is simulated as kit cells (seq_power on the pending list). Until then the figure leaves out the sequencer.

The macro_pattern host pins (clock, reset, sleep, request, address and data) come from a d_source file as digital events, because they feed nothing but the sequencer's logic in d_cosim. Every analog phase still leaves the sequencer's bridges through 1 kohm with 100 ps edges into the phase drivers.

Use
---

The project needs `signoff`, the sign-off command of this workplace. It judges the benches against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

It also needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with pip, and the SKY130 PDK under PDK_ROOT. Each make target that runs Python installs the packages in requirements.txt (numpy and pytest) first, so both commands below work alone on a fresh machine.

The main job, the whole macro writing and reading its pattern at the typical corner:

    make macro

The tests (pytest, then `signoff run` on both configurations in signoff/, the drawn slice's beside the macro's, then the pending list):

    make test

`.ci/run` installs the tools that are missing and calls `make test`, which builds the sequencer and the slice's GDS from source. The studies behind the figures below are make targets that CI does not run:

| Target | What it runs |
|---|---|
| `make runtime-study CORNER=tt` | macro_pattern's solver options against ngspice's default tolerances on a short march (design-failure note 'Macro pattern run time') |
| `make read-window` | nominal read_timing runs at every corner and crossing, typed out as sa_offset's table of read word lines |
| `make residue-study` | the offset residue by device group, scratch runs with mismatch off |
| `python3 scripts/retention_study.py CORNER...` | the slow-ramp retention with one threshold offset at a time (note 'Bitcell retention on the slow ramp') |
| `make layout-plot` | doc/sense_slice.png from the slice's GDS |

The corner crossings of the specification's ranges (fast and hot at 1.62 V, slow and cold at 1.98 V, and the kit's passives against its transistors) are corners of signoff/crossings/crossings.toml, which CI never runs. doc/crossings.rst gives each run's command and figures. `python3 -m meas.bench_cpu build/signoff/fagus/spec CORNER...` sums each bench's core-minutes by corner from the last line that every deck prints.

Layout of the tree
------------------

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/array.spice is typed out by scripts/gen_array.py |
| rtl/ | the sequencer, and the thin wrapper that d_cosim runs in the benches |
| layout/ | the Magic script that draws the sense slice, and the column pitch it is drawn to |
| benches/ | ngspice testbenches; the pattern stimulus and the slice column loads are typed out by scripts/ |
| meas/ | Python measurements that a deck cannot make, with their tests in tests/ |
| signoff/ | the macro's configuration (fagus.toml) and the drawn slice's (sense_slice.toml), the locked limits they include, the pending list, and the crossings' configuration in signoff/crossings/ |
| scripts/ | generators of the typed-out netlists and tables, and the studies |
| doc/ | the design review table, the datasheet notes and one note for each design failure |
