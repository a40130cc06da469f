CPU of each bench
=================

Core-minutes in the CI run of commit 6cd5a45, by corner, from `python3 -m meas.bench_cpu build/signoff/fagus/spec tt ss_cold ff_hot sf_cold fs_hot` on the benches that write a run.log, and the same on build/signoff/sense_slice/spec. Every deck ends with ngspice's `rusage`, and each run's time is the elapsed time that ngspice printed last, with one run a core. The faults' runs are summed the same way from build/signoff/NAME/faults/FAULT/run/spec. model_check, seq_power and seq_flow are summed from the elapsed times in their own logs. sense_slice.toml runs beside fagus.toml with two cores. The plan's lines are those for the extracted slice.

| Bench | Runs | tt | ss_cold | ff_hot | sf_cold | fs_hot | Total | Plan line |
|---|---|---|---|---|---|---|---|---|
| macro_pattern | 5 | 16.01 | 15.14 | 15.87 | 15.96 | 14.97 | 77.96 | 80, at most 16 a corner |
| slice_read | 200 | 8.10 | 5.54 | 6.26 | 5.27 | 5.42 | 30.59 | 42 |
| sa_offset | 200 | 2.91 | 2.98 | 2.81 | 2.57 | 2.92 | 14.18 | 28 with its fault |
| autozero_phase fault, sa_offset | 40 | 3.10 | | | | | 3.10 | |
| slice_offset (sense_slice.toml) | 123 | 3.12 | 3.35 | | | 3.33 | 9.80 | 15 |
| read_timing | 101 | 1.27 | 1.69 | 1.32 | 1.58 | 1.03 | 6.89 | 9 |
| model_check, ngspice only | 10 | | | | | | 3.67 | 10 |
| seq_power | 2 | | | | | | 3.91 | 10 with seq_bench and seq_flow |
| seq_flow | 1 | | | | | | 1.13 | |
| cell_srrv | 200 | 1.06 | 1.02 | 1.14 | 1.15 | 1.15 | 5.53 | 16 for these seven, DRC, LVS and extraction and the other faults |
| phase_timing | 5 | 0.64 | 0.56 | 0.60 | 0.63 | 0.64 | 3.06 | |
| macro_standby | 1 | | | 1.93 | | | 1.93 | |
| slice_wake | 5 | 0.24 | 0.22 | 0.21 | 0.23 | 0.23 | 1.12 | |
| cell_snm | 200 | 0.14 | 0.13 | 0.13 | 0.15 | 0.14 | 0.68 | |
| cell_sizes fault, cell_snm | 40 | 0.12 | | | | | 0.12 | |
| sa_loop | 5 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.09 | |

The benches above sum to 163.8 core-minutes against the plan's 210. The model's Icarus record in model_check, seq_bench and the sae_early fault run Icarus, whose time no log prints. `.ci/run` took 22.5 minutes of wall time, with 156.3 minutes of user time in all (`time` around it).

The searches of slice_read and sa_offset (and so of slice_offset and the auto-zero fault) no longer expand the netlist again at each step (design-failure note 'Search benches: the netlist expanded again at every step'). In the CI run of commit f8a749e, before that change, slice_read took 72.93 core-minutes, sa_offset 28.11, its fault 9.78 and slice_offset 14.48, and `.ci/run` 33.7 minutes. macro_pattern then took 111.04 core-minutes with ten simulations sharing the eight cores for the first eight minutes, against 77.96 here, so its elapsed time moves with the load on the machine.
