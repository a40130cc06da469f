CPU of each bench
=================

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
