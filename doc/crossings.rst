Corner crossings
================

The five sign-off corners pair the slow process with cold and the fast process with heat, each with one supply and one setting of the kit's resistors and capacitors. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) also allow the pairings below. Each block's shortest testbench was run once at all four of them, outside CI, to find any block that stops working there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Case
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
     - fast and hot at the low supply
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
     - slow and cold at the high supply
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transistors against low passives
   * - ff_hot_passives_high
     - ff
     - 1.98 V
     - 125 C
     - high
     - fast transistors against high passives

The crossings are corners of signoff/crossings/crossings.toml, which includes the project configuration and adds nothing else. CI runs `signoff run` on each configuration directly in signoff/, so it never runs this one. Every row keeps its limit, and `signoff sim --corner` judges it at the crossing in place of its own corners.

Runs
----

Each bench was run once a crossing, from the tree's root, by

.. code-block:: sh

   taskset -c 5,6 signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING -j 2 --out build/cross/BENCH/CROSSING

with signoff's default seeds and the sample count of the bench's own rows: 40 seeds (samples 1 to 40) for cell_snm, cell_srrv, sa_offset and slice_read, and 20 seeds (samples 1 to 20) for read_timing, which also makes one run without mismatch for typical_swing. sa_loop, slice_wake, phase_timing and macro_standby have no mismatch rows and ran once. macro_pattern ran first at ff_hot_low_supply and ss_cold_high_supply, one run a core at the same time, and at the passives crossings later (section Whole macro), by

.. code-block:: sh

   taskset -c CORE signoff sim signoff/crossings/crossings.toml macro_pattern --corner CROSSING -j 1 --out build/cross/macro_pattern/CROSSING

The runs used the tree's circuits at commit 18c0063, whose cells and benches are those of the CI run of commit 94373cd that the README reports. sa_offset is the deck of that commit, before its next change of shape.

read_snm is set at 1.62 V and retention_slow at 1.8 V by the rows themselves, and the bitcell holds no kit resistor or capacitor. cell_snm and cell_srrv therefore gave exactly the figures of ss_cold at both slow crossings and those of ff_hot at both fast ones, which `signoff sim signoff/fagus.toml cell_snm --corner ss_cold` (and ff_hot, and the same for cell_srrv) confirmed. The phase drivers hold no kit passives either, and phase_timing at ff_hot_passives_high gave the README's ff_hot figures.

Results
-------

Worst is the worst sample of a row with samples, or the statistic that the row takes (sigma, a mean, or mean minus 3 sigma). Every figure is from the schematic netlists. A row set at fewer corners (typical_swing, standby_current, read_energy, function_typical, amp_read_energy, bias_read_energy) was judged against its limit although that limit does not apply at a crossing.

ff_hot_low_supply
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - cell_snm
     - read_snm
     - at least 60 mV
     - 393.06 mV (1.62 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_slow
     - at least 0.5 V
     - 0.72659 V (1.8 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_fast
     - none
     - 0.8999 V (1.8 V, mean minus 3 sigma)
     - printed
   * - read_timing
     - normal_split
     - at least 50 mV
     - 132.22 mV (sample 3)
     - met
   * - read_timing
     - typical_swing
     - at most 300 mV
     - 170.08 mV
     - met (stretch)
   * - sa_loop
     - autozero_stability
     - at least 60 deg
     - 96.29 deg
     - met
   * - sa_loop
     - preamp_noise
     - none
     - 1395.5 uV
     - printed
   * - sa_loop
     - autozero_settling
     - at most 2 ns
     - 1.4967 ns
     - met
   * - sa_offset
     - sa_offset
     - at most 4 mV
     - 2.4439 mV (sigma)
     - met
   * - sa_offset
     - sa_offset_raw
     - none
     - 9.7604 mV (sigma)
     - printed
   * - slice_read
     - read_25mv
     - at most 0
     - 0 (every sample)
     - met
   * - slice_read
     - read_split
     - at most 25 mV
     - 23.704 mV (sample 40)
     - met
   * - slice_read
     - preamp_overshoot
     - at most 0.2 V
     - 0.006473 V (sample 1)
     - met
   * - slice_read
     - amp_read_energy
     - none
     - 319.23 fJ (mean of 40 samples)
     - printed
   * - slice_read
     - bias_read_energy
     - none
     - 55.421 fJ (mean of 40 samples)
     - printed
   * - slice_wake
     - wake_read
     - at most 0
     - 0
     - met
   * - slice_wake
     - wake_split
     - at most 25 mV
     - 23.397 mV
     - met
   * - phase_timing
     - phase_order_read
     - at least 0 ps
     - 158.52 ps
     - met
   * - phase_timing
     - phase_order_write
     - at least 0 ps
     - 83.874 ps
     - met
   * - phase_timing
     - sense_enable_delay
     - at most 0.15 ns
     - 0.091753 ns
     - met
   * - phase_timing
     - read_select_off
     - at most 100 mV
     - 1.9509 mV
     - met
   * - phase_timing
     - write_select_order
     - at least 0 ps
     - 229.98 ps
     - met
   * - macro_standby
     - standby_current
     - at most 3 uA
     - 2.838 uA
     - met (stretch)
   * - macro_pattern
     - function_corners
     - at least 512
     - 512
     - met
   * - macro_pattern
     - function_typical
     - at least 512
     - 512
     - met
   * - macro_pattern
     - access_time
     - at most 5 ns
     - 3.9877 ns
     - met
   * - macro_pattern
     - read_energy
     - at most 3.5 pJ
     - 2.6443 pJ
     - met

ss_cold_high_supply
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - cell_snm
     - read_snm
     - at least 60 mV
     - 449.31 mV (1.62 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_slow
     - at least 0.5 V
     - 1.0219 V (1.8 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_fast
     - none
     - 1.7178 V (1.8 V, mean minus 3 sigma)
     - printed
   * - read_timing
     - normal_split
     - at least 50 mV
     - 259.61 mV (sample 3)
     - met
   * - read_timing
     - typical_swing
     - at most 300 mV
     - 310.53 mV
     - over (stretch)
   * - sa_loop
     - autozero_stability
     - at least 60 deg
     - 92.467 deg
     - met
   * - sa_loop
     - preamp_noise
     - none
     - 953.58 uV
     - printed
   * - sa_loop
     - autozero_settling
     - at most 2 ns
     - 1.323 ns
     - met
   * - sa_offset
     - sa_offset
     - at most 4 mV
     - 1.6085 mV (sigma)
     - met
   * - sa_offset
     - sa_offset_raw
     - none
     - 9.7618 mV (sigma)
     - printed
   * - slice_read
     - read_25mv
     - at most 0
     - 0 (every sample)
     - met
   * - slice_read
     - read_split
     - at most 25 mV
     - 23.982 mV (sample 16)
     - met
   * - slice_read
     - preamp_overshoot
     - at most 0.2 V
     - 0.009079 V (sample 1)
     - met
   * - slice_read
     - amp_read_energy
     - none
     - 440.08 fJ (mean of 40 samples)
     - printed
   * - slice_read
     - bias_read_energy
     - none
     - 72.109 fJ (mean of 40 samples)
     - printed
   * - slice_wake
     - wake_read
     - at most 0
     - 0
     - met
   * - slice_wake
     - wake_split
     - at most 25 mV
     - 23.9 mV
     - met
   * - phase_timing
     - phase_order_read
     - at least 0 ps
     - 158.96 ps
     - met
   * - phase_timing
     - phase_order_write
     - at least 0 ps
     - 84.68 ps
     - met
   * - phase_timing
     - sense_enable_delay
     - at most 0.15 ns
     - 0.085879 ns
     - met
   * - phase_timing
     - read_select_off
     - at most 100 mV
     - 2.5815 mV
     - met
   * - phase_timing
     - write_select_order
     - at least 0 ps
     - 245.66 ps
     - met
   * - macro_standby
     - standby_current
     - at most 3 uA
     - 0.0099009 uA
     - met (stretch)
   * - macro_pattern
     - function_corners
     - at least 512
     - 512
     - met
   * - macro_pattern
     - function_typical
     - at least 512
     - 512
     - met
   * - macro_pattern
     - access_time
     - at most 5 ns
     - 3.9114 ns
     - met
   * - macro_pattern
     - read_energy
     - at most 3.5 pJ
     - 3.8714 pJ
     - over; the row is set at tt

ss_cold_passives_low
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - cell_snm
     - read_snm
     - at least 60 mV
     - 449.31 mV (1.62 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_slow
     - at least 0.5 V
     - 1.0219 V (1.8 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_fast
     - none
     - 1.7178 V (1.8 V, mean minus 3 sigma)
     - printed
   * - read_timing
     - normal_split
     - at least 50 mV
     - 233.34 mV (sample 7)
     - met
   * - read_timing
     - typical_swing
     - at most 300 mV
     - 313.22 mV
     - over (stretch)
   * - sa_loop
     - autozero_stability
     - at least 60 deg
     - 90.745 deg
     - met
   * - sa_loop
     - preamp_noise
     - none
     - 1022.9 uV
     - printed
   * - sa_loop
     - autozero_settling
     - at most 2 ns
     - 1.2646 ns
     - met
   * - sa_offset
     - sa_offset
     - at most 4 mV
     - 2.1023 mV (sigma)
     - met
   * - sa_offset
     - sa_offset_raw
     - none
     - 9.5723 mV (sigma)
     - printed
   * - slice_read
     - read_25mv
     - at most 0
     - 0 (every sample)
     - met
   * - slice_read
     - read_split
     - at most 25 mV
     - 23.978 mV (sample 1)
     - met
   * - slice_read
     - preamp_overshoot
     - at most 0.2 V
     - 0.1211 V (sample 35)
     - met
   * - slice_read
     - amp_read_energy
     - none
     - 301.37 fJ (mean of 40 samples)
     - printed
   * - slice_read
     - bias_read_energy
     - none
     - 55.147 fJ (mean of 40 samples)
     - printed
   * - slice_wake
     - wake_read
     - at most 0
     - 0
     - met
   * - slice_wake
     - wake_split
     - at most 25 mV
     - 23.889 mV
     - met
   * - phase_timing
     - phase_order_read
     - at least 0 ps
     - 257.74 ps
     - met
   * - phase_timing
     - phase_order_write
     - at least 0 ps
     - 109.04 ps
     - met
   * - phase_timing
     - sense_enable_delay
     - at most 0.15 ns
     - 0.12694 ns
     - met
   * - phase_timing
     - read_select_off
     - at most 100 mV
     - 2.0543 mV
     - met
   * - phase_timing
     - write_select_order
     - at least 0 ps
     - 367.8 ps
     - met
   * - macro_standby
     - standby_current
     - at most 3 uA
     - 0.0085312 uA
     - met (stretch)

ff_hot_passives_high
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - cell_snm
     - read_snm
     - at least 60 mV
     - 393.06 mV (1.62 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_slow
     - at least 0.5 V
     - 0.72659 V (1.8 V, mean minus 3 sigma)
     - met
   * - cell_srrv
     - retention_fast
     - none
     - 0.8999 V (1.8 V, mean minus 3 sigma)
     - printed
   * - read_timing
     - normal_split
     - at least 50 mV
     - 164.55 mV (sample 3)
     - met
   * - read_timing
     - typical_swing
     - at most 300 mV
     - 211.33 mV
     - met (stretch)
   * - sa_loop
     - autozero_stability
     - at least 60 deg
     - 97.616 deg
     - met
   * - sa_loop
     - preamp_noise
     - none
     - 1281.6 uV
     - printed
   * - sa_loop
     - autozero_settling
     - at most 2 ns
     - 1.6876 ns
     - met
   * - sa_offset
     - sa_offset
     - at most 4 mV
     - 1.8635 mV (sigma)
     - met
   * - sa_offset
     - sa_offset_raw
     - none
     - 9.9777 mV (sigma)
     - printed
   * - slice_read
     - read_25mv
     - at most 0
     - 0 (every sample)
     - met
   * - slice_read
     - read_split
     - at most 25 mV
     - 23.856 mV (sample 40)
     - met
   * - slice_read
     - preamp_overshoot
     - at most 0.2 V
     - 0.008029 V (sample 38)
     - met
   * - slice_read
     - amp_read_energy
     - none
     - 471.59 fJ (mean of 40 samples)
     - printed
   * - slice_read
     - bias_read_energy
     - none
     - 70.694 fJ (mean of 40 samples)
     - printed
   * - slice_wake
     - wake_read
     - at most 0
     - 0
     - met
   * - slice_wake
     - wake_split
     - at most 25 mV
     - 23.489 mV
     - met
   * - phase_timing
     - phase_order_read
     - at least 0 ps
     - 119.05 ps
     - met
   * - phase_timing
     - phase_order_write
     - at least 0 ps
     - 74.578 ps
     - met
   * - phase_timing
     - sense_enable_delay
     - at most 0.15 ns
     - 0.071265 ns
     - met
   * - phase_timing
     - read_select_off
     - at most 100 mV
     - 2.6044 mV
     - met
   * - phase_timing
     - write_select_order
     - at least 0 ps
     - 186.48 ps
     - met
   * - macro_standby
     - standby_current
     - at most 3 uA
     - 5.529 uA
     - over (stretch)

Whole macro
-----------

macro_pattern wrote and read the checkerboard and its inverse with every bit correct at all four crossings. It ran at ff_hot_low_supply and ss_cold_high_supply with the commit of the runs above, and at the two passives crossings later, with the circuits unchanged and the faster read_timing and new sa_offset decks, which macro_pattern does not use.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_cold_high_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - bits_correct
     - 512
     - 512
     - 512
     - 512
   * - access_ns
     - 3.988
     - 3.911
     - 4.169
     - 3.848
   * - energy_pj
     - 2.644
     - 3.871
     - 2.611
     - 3.984
   * - energy_decoder_pj
     - 0.471
     - 0.664
     - 0.434
     - 0.735
   * - energy_precharge_pj
     - 0.227
     - 0.532
     - 0.371
     - 0.356
   * - energy_slice_pj
     - 1.270
     - 1.725
     - 1.174
     - 1.872
   * - energy_phase_pj
     - 0.620
     - 0.879
     - 0.575
     - 0.949
   * - energy_bias_pj
     - 0.056
     - 0.072
     - 0.055
     - 0.071
   * - cpu_minutes
     - 15
     - 14
     - 12.8
     - 12.7

The first two ran one a core at the same time, with 902.9 s and 839.4 s of ngspice's own analysis time; core 5 also ran about 1.5 minutes of the scratch runs below while ff_hot_low_supply ran. The passives crossings ran one a core at the same time, by

.. code-block:: sh

   taskset -c 0 signoff sim signoff/crossings/crossings.toml macro_pattern --corner ss_cold_passives_low -j 1 --out build/cross/macro_pattern/ss_cold_passives_low
   taskset -c 1 signoff sim signoff/crossings/crossings.toml macro_pattern --corner ff_hot_passives_high -j 1 --out build/cross/macro_pattern/ff_hot_passives_high

read_energy is set at tt alone, so the 3.984 pJ at ff_hot_passives_high, like ff_hot's 4.186 pJ in CI, comes from the 1.98 V supply and is no miss.

Offset with the read word line
------------------------------

sa_offset later took the split with the shape of a normal read, from the read word line of each corner (reference note 'Sense amplifier offset'). `make read-window` added the four crossings to its table from nominal read_timing runs through the crossings' configuration, and the new deck was run once a crossing with 40 seeds by

.. code-block:: sh

   signoff sim signoff/crossings/crossings.toml sa_offset --corner CROSSING -j 3 --out build/cross/sa_offset_t5/CROSSING

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_cold_high_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - sa_offset, sigma (at most 4 mV)
     - 2.19 mV
     - 1.39 mV
     - 2.16 mV
     - 1.55 mV
   * - sa_offset_raw, sigma
     - 8.79 mV
     - 8.46 mV
     - 9.90 mV
     - 8.35 mV
   * - core-minutes
     - 3.72
     - 4.05
     - 4.06
     - 4.50

Every crossing is under the 3 mV that the design aims at.

Findings
--------

Every block worked at every crossing, and no row that holds at every corner missed. The rows over their limits are rows set at one corner, whose limits do not apply at a crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure and limit
     - Cause
   * - ss_cold_high_supply
     - read_energy (tt only)
     - 3.871 pJ, at most 3.5 pJ
     - the 1.98 V supply; (1.98/1.8)^2 times the 3.147 pJ of tt is 3.81 pJ, and ff_hot gave 4.186 pJ in the README's run
   * - ss_cold_high_supply
     - typical_swing (tt only, stretch)
     - 310.5 mV, at most 300 mV
     - a cell read current of 73.3 uA without mismatch, against about 52 uA at tt, with the word line open for 0.33 ns
   * - ss_cold_passives_low
     - typical_swing (tt only, stretch)
     - 313.2 mV, at most 300 mV
     - the word line stays open for 0.53 ns, with a read current of 44.2 uA without mismatch
   * - ff_hot_passives_high
     - standby_current (ff_hot only, stretch)
     - 5.53 uA, at most 3 uA
     - the array's leakage, as at ff_hot (5.54 uA); ff_hot_low_supply gave 2.84 uA

Both slow crossings discharge the bitline further than tt does, so a read there costs more bitline energy, which no row sets at those corners. At both, the split at sense enable is well below the split when the word line falls (425.6 mV 0.3 ns after the word line rose and 286.4 mV at sense enable at ss_cold_high_supply, 435.8 mV 0.5 ns after it rose and 293.7 mV at ss_cold_passives_low, without mismatch). A copy of the ss_cold_passives_low deck with the data line and plate saved, in build/cross/trace/share/, shows why. When the word line fell, the read bitline was at 1.230 V while the data line behind the pmos select was at 1.417 V and the coupling capacitor's plate at 1.443 V. By sense enable all three sat at 1.363 V, because the slow pmos select and isolation devices at -40 C let the data line and plate follow the bitline only after the word line had closed. The amplifier reads the shared level, so the split at sense enable is the one that counts.

Preamplifier overshoot with low passives
----------------------------------------

preamp_overshoot held, but its largest value of 40 seeds rose from 0.053 V at ss_cold (README) to 0.121 V at ss_cold_passives_low, both at sample 35. The deck of that sample was copied to build/cross/trace/, with the kit's res and cap include files swapped and the preamplifier outputs and sa_en saved, and run there by `taskset -c 5 ngspice -b run.sp`.

.. list-table::
   :header-rows: 1

   * - Resistors
     - Capacitors
     - preamp_overshoot_v
     - Output at sa_en fall
     - Peak after sa_en fall
   * - high
     - high
     - 0.053 V
     - 0.995 V
     - 0.42 ns
   * - high
     - low
     - 0.065 V
     -
     -
   * - low
     - high
     - 0.106 V
     - 1.031 V
     - 0.33 ns
   * - low
     - low
     - 0.121 V
     - 1.028 V
     - 0.32 ns

The auto-zero level moved only from 1.313 to 1.318 V. The overshoot is the kick of the StrongARM reset that the design-failure note 'Sense amplifier: preamplifier outputs kicked above the supply' describes. It lands while the outputs recover towards the supply through their load resistors after the tail turns off. With low resistors the outputs stood higher when sa_en fell and peaked sooner, so the recovery is faster and the kick lands nearer the supply. The smaller share that low capacitors add was not traced. The bias reference is the same resistor, so the tail current rises with it (13.2 to 17.0 uA for sample 28 of sa_offset) and the auto-zero point stays put. The margin to the 0.2 V limit is 0.079 V.

Auto-zero switch overdrive
--------------------------

sa_offset prints az_switch_overdrive_mv, the auto-zero level less the switch gate and a replica threshold. At ss_cold_passives_low, sample 28 gave -39.1 mV, so the pmos switch closes the loop below its threshold there. A copy of its deck with high passives, which is ss_cold, gave -52.7 mV for the same seed, so this is not new at the crossing. Its offset was 1.24 mV at the crossing and 1.17 mV at ss_cold, and autozero_settling held at 1.26 ns without mismatch.

CPU
---

Core-seconds of each bench at each crossing, as the sum over its runs of the time from the deck's writing to the log's last line, with one run a core. Only macro_pattern prints ngspice's own time (`rusage all`), given above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ff_hot_low_supply
     - ss_cold_high_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - cell_snm
     - 40
     - 9.2
     - 7.9
     - 9.1
     - 8.9
   * - cell_srrv
     - 40
     - 67.3
     - 66.5
     - 67.8
     - 68.1
   * - read_timing
     - 21
     - 296.3
     - 234.3
     - 227.3
     - 230.0
   * - sa_loop
     - 1
     - 1.0
     - 1.3
     - 1.1
     - 1.0
   * - sa_offset
     - 40
     - 290.3
     - 272.6
     - 306.9
     - 392.4
   * - slice_read
     - 40
     - 553.1
     - 452.3
     - 400.7
     - 436.9
   * - slice_wake
     - 1
     - 9.1
     - 10.6
     - 8.6
     - 7.5
   * - phase_timing
     - 1
     - 34.0
     - 36.2
     - 32.3
     - 32.0
   * - macro_standby
     - 1
     - 89.0
     - 118.1
     - 116.0
     - 110.6
   * - macro_pattern
     - 1
     - 908.0
     - 844.1
     -
     -

The short benches took 83.4 core-minutes over the four crossings, and the two macro runs 29.2 minutes of wall time, one core each.

Drawn slice and model
---------------------

slice_offset (the extracted slice in sense_slice.toml) and model_check (the read model on the read-path netlist of the extracted slice) were run at the four crossings at commit dfdcc72, after the slice was drawn and the searches stopped re-expanding their netlists, by

.. code-block:: sh

   signoff sim signoff/crossings/slice_crossings.toml slice_offset --corner C --samples 40 -j 2
   signoff sim signoff/crossings/slice_crossings.toml slice_offset --corner C --samples 0 -j 2
   signoff sim signoff/crossings/crossings.toml model_check --corner C --samples 2 -j 2

signoff/crossings/slice_crossings.toml includes signoff/sense_slice.toml and the same four corners, which both crossings configurations take from signoff/crossings/corners.toml. Each crossing's 40 slice_offset runs took 133 to 157 s of wall time on two cores.

.. list-table::
   :header-rows: 1

   * - Crossing
     - slice_offset sigma, mV
     - Mean, mV
     - Mean minus and plus 3 sigma, mV
     - Nominal, extracted / schematic, mV
   * - ff_hot_low_supply
     - 3.43
     - -1.43
     - -11.73 / 8.87
     - -1.56 / 0.10
   * - ss_cold_high_supply
     - 2.22
     - -1.02
     - -7.70 / 5.65
     - -1.09 / 0.03
   * - ss_cold_passives_low
     - 3.85
     - -1.55
     - -13.11 / 10.01
     - -1.58 / -0.03
   * - ff_hot_passives_high
     - 2.43
     - -1.17
     - -8.45 / 6.12
     - -1.16 / 0.04

The sigma holds 4 mV at every crossing. The band row misses at ss_cold_passives_low, as it does at ss_cold and fs_hot, since the sigma there is as high as at ss_cold and the drawing's systematic offset shifts the mean by about -1.5 mV (note 'Slice offset: preamplifier gain lost to the drawn output wiring').

.. list-table::
   :header-rows: 1

   * - Crossing, sample
     - access_error_pct
     - sae_to_q_error_pct
     - split_1e6_mv
     - Die offset, mV
     - Model access, ns
   * - ff_hot_low_supply, 1 / 2
     - 0.97 / 1.12
     - 5.98 / 6.74
     - 12.02 / 8.41
     - -4.91 / -1.32
     - 4.232 / 4.245
   * - ss_cold_high_supply, 1 / 2
     - 0.21 / 0.18
     - 1.45 / 1.22
     - 8.75 / 5.81
     - -3.84 / -0.94
     - 4.117 / 4.127
   * - ss_cold_passives_low, 1 / 2
     - 0.86 / 1.04
     - 3.92 / 4.67
     - 12.10 / 6.66
     - -5.98 / -0.71
     - 4.591 / 4.531
   * - ff_hot_passives_high, 1 / 2
     - 0.87 / 0.71
     - 7.01 / 5.65
     - 10.05 / 7.78
     - -3.71 / -1.45
     - 4.007 / 4.005

model_agreement and sae_to_q_error hold at every crossing, and no record of a million reads at 25 mV had a failure.

Sequencer
---------

seq_power, the routed sequencer as the kit's cells extracted from their layouts (reference note 'Sequencer flow and transistor run'), was run once a crossing by

.. code-block:: sh

   signoff sim signoff/crossings/crossings.toml seq_power --corner CROSSING --out build/runs/seq_power_v4_CROSSING

on the routed netlist and cells that ``make seq-flow`` builds from the same tree.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slowest phase output (ns)
     - Read frame energy (pJ)
   * - ff_hot_low_supply
     - 0.698
     - 9.98
   * - ss_cold_high_supply
     - 0.764
     - 14.25
   * - ss_cold_passives_low
     - 1.247
     - 9.55
   * - ff_hot_passives_high
     - 0.538
     - 15.34

Every crossing is within the 1.4 ns of sequencer_delay. The sequencer holds no kit resistor or capacitor that its figures depend on, so ss_cold_passives_low repeats ss_cold. The four runs took 10.2 minutes of ngspice analysis, one core each, two at a time.

