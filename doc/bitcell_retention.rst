Bitcell retention on the slow ramp
==================================

The cell's sizes and the reasons for them are given in the note 'Read timer and cell read current'. This note explains what sets the retention figure of the 0.1 ms ramp (retention_slow) and its spread over mismatch at each corner.

Flip in the ramp
----------------

The cell stores 0 on q. The word line and bl stay at the supply, so the pass gate on the q side pulls q up and the pull-down on q, whose gate is qb, holds it down. As the cell supply falls, q rises until it passes the trip point of the other inverter and the cell flips. blb is precharged and then left floating on its column. Its pass gate starts to conduct once the cell supply is a threshold below the word line, and from then on blb's charge can leave only through that pass gate into qb, and from there backwards through the pull-up on qb into the falling cell supply, or by leakage. That path closes when qb is no more than a pmos threshold above q, because the pull-up's source-gate voltage is qb minus q. Below that cell supply, blb and qb are stranded on blb's 20 fF of wire and the junctions on it and keep the gate of the pull-down on q high, which delays the flip.

Whether the bitline follows the supply or is stranded decides the figure. It follows at tt and ff_hot. At the cold corners its leakage paths are all in deep subthreshold, so it stays near 0.95 V while the cell supply falls to 0.5 V. At fs_hot, where the kit's corner files give a fast pmos and a slow nmos, the precharge pmos leaks more onto blb at 125 C than the cell's pull-up and the column's pass gates take off it, so blb is held above the cell supply. The smaller precharge devices of the last round leak less, and that is why retention_slow fell at ff_hot and fs_hot when they were made smaller. With the first cut's precharge (1.5 um pull-ups and a 1.0 um equalizer) put back in a scratch copy, ``signoff sim signoff/fagus.toml cell_srrv --corner CORNER`` gave 1.115 V at ff_hot and 1.114 V at fs_hot again, with lowest samples of 1.142 and 1.141 V.

The table compares the nominal cell (mismatch off) in the bench as it stands, with blb tied to the cell supply through 100 ohm, and with the precharge cell cut off blb. The figures come from ``python3 scripts/retention_study.py tt ss_cold ff_hot sf_cold fs_hot``, which runs a copy of the slow ramp of cell_srrv through ``signoff sim`` with ``--samples 0`` at 1.8 V. The last column is blb minus the cell supply 5 mV above the flip, in the bench as it stands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench (V)
     - blb follows the supply (V)
     - No precharge on blb (V)
     - blb above the supply at the flip (V)
   * - tt
     - 0.909
     - 0.967
     - 0.908
     - 0.008
   * - ss_cold
     - 1.258
     - 0.926
     - 1.247
     - 0.379
   * - ff_hot
     - 0.966
     - 0.990
     - 0.907
     - 0.035
   * - sf_cold
     - 1.243
     - 0.977
     - 1.234
     - 0.324
   * - fs_hot
     - 1.169
     - 0.951
     - 0.881
     - 0.258

With blb following, the figure lies between 0.93 and 0.99 V at every corner. The stranded bitline adds 0.33 V at ss_cold, 0.27 V at sf_cold and 0.22 V at fs_hot, where the precharge leakage alone is worth 0.29 V.

Spread
------

The same script offsets each device's threshold in turn by its own one-sigma mismatch from the kit (20.4 mV for the pull-downs, 9.6 mV for the pass gates and 9.0 mV for the pull-ups) through a source in series with its gate. The table gives the change of the figure for a device made weaker. A stronger device moves it the other way, by two thirds to one and a half times as much.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-down on q (mV)
     - Pull-down on qb (mV)
     - Pull-up on qb (mV)
     - Pass gate on q (mV)
     - Pass gate on qb (mV)
     - Pull-up on q (mV)
   * - tt
     - -24.4
     - +15.4
     - +2.0
     - +2.9
     - +0.3
     - +0.2
   * - ss_cold
     - -45.1
     - +56.3
     - +17.8
     - +6.2
     - +7.0
     - -1.1
   * - ff_hot
     - -31.8
     - +33.3
     - +5.4
     - +3.6
     - 0.0
     - 0.0
   * - sf_cold
     - -61.2
     - +56.4
     - +17.0
     - +7.1
     - -0.9
     - -2.0
   * - fs_hot
     - -76.6
     - +50.6
     - +15.6
     - +7.5
     - +0.2
     - +0.2

The two pull-downs set the spread at every corner. The pull-down on q holds the 0 node against the pass gate, and the pull-down on qb sets the trip point that q must pass. Where blb is stranded, the gate of the pull-down on q stays near 0.9 V while the cell supply keeps falling, and the other inverter then runs on a supply near its own threshold, where its trip point moves little with the supply. The same threshold step then moves the flip 2 to 3 times as far as at tt. The pull-up on qb acts through the bitline, since a weaker one strands blb higher. With each device's move taken as the mean of its two offsets and summed in quadrature, the offsets give 29 mV at tt, 76 mV at ss_cold, 86 mV at sf_cold and 95 mV at fs_hot, against the 35, 82, 96 and 115 mV measured over 40 seeds.

The upper tail has the same cause. A cell whose pull-downs hold longer reaches a lower supply, where blb has been stranded for longer, and gains more from it. The gain grows as the flip falls, so the distribution is stretched upward. At ff_hot the nominal cell flips while blb still follows, and only the strongest cells reach the stranded part, so the linear sum gives 46 mV while the 40 seeds give 92 mV. In a rerun of its deck with blb saved, sample 2, the highest at every corner, flipped there at 0.535 V of cell supply, and blb was still at 0.84 V when the supply passed 0.6 V. Sample 15, the lowest, flipped at 0.923 V with blb following. The lower side of each distribution is the cell itself with blb nearly following, and it is narrow.

Results
-------

``signoff sim signoff/fagus.toml cell_srrv --corner CORNER`` with seeds 1 to 40 gave the figures below. retention_slow is mean minus 3 sigma, and retention_slow_lowest is the lowest sample, each against the specification's 0.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (V)
     - Sigma (V)
     - retention_slow (V)
     - Median (V)
     - retention_slow_lowest (V)
     - Highest (V)
   * - tt
     - 0.914
     - 0.035
     - 0.809
     - 0.911
     - 0.836, sample 15
     - 0.986, sample 2
   * - ss_cold
     - 1.268
     - 0.082
     - 1.022
     - 1.265
     - 1.118, sample 20
     - 1.430, sample 2
   * - ff_hot
     - 1.002
     - 0.092
     - 0.727
     - 0.971
     - 0.877, sample 15
     - 1.265, sample 2
   * - sf_cold
     - 1.250
     - 0.096
     - 0.961
     - 1.252
     - 1.063, sample 24
     - 1.432, sample 2
   * - fs_hot
     - 1.160
     - 0.115
     - 0.814
     - 1.183
     - 0.910, sample 15
     - 1.325, sample 2

Mean minus 3 sigma lies below the lowest sample at every corner, by 0.03 V at tt and up to 0.15 V at ff_hot, because the upper tail inflates sigma. The project's margin target of 0.55 V on mean minus 3 sigma holds with 0.18 V to spare at ff_hot, the worst corner. A change to the cell is not justified by these figures: the lowest samples are set by the pull-downs with blb following, and the wide spread and the tail come from the stranded bitline, which is part of the plan's method. The bench's method is kept. Note that the figures at ss_cold, sf_cold and fs_hot include 0.22 to 0.33 V from blb, and that a change to the precharge devices moves the hot figures.

To rerun one sample of a signoff deck outside signoff, ngspice must read the .spiceinit that signoff writes under build/signoff/fagus.sim.cell_srrv/spice (SPICE_USERINIT_DIR). Without its ``ngbehavior=hsa`` the same deck and seed gave 1.2848 V for sample 20 at ss_cold against 1.1183 V.

Planted sizing fault
--------------------

The fault of project row read_snm_tt draws the pull-downs at 1.0 um of length and the pass gates at the minimum 0.15 um, with the widths unchanged, as if the lengths of the two nmos pairs had been typed on each other's lines. The pass gate (0.42/0.15 um) then outdrives the pull-down (1.0/1.0 um). ``signoff sim signoff/fagus.toml cell_snm --corner tt`` on a copy with the patch gave a mean minus 3 sigma of 57.5 mV over seeds 1 to 40, with samples from 94.3 to 213.4 mV and sigma 27.6 mV, against the row's 60 mV. ``signoff run signoff/fagus.toml --only faults`` gave the same 57.48 mV and a failed read_snm_tt on its patched copy. Its clean side reruns the whole specification, macro_pattern included, and was stopped for CPU. Without the patch, ``signoff run signoff/fagus.toml --only =spec --items=read_snm_tt`` passed the row with 430.4 mV. The catch is narrow, and a change to the cell must be followed by a new look at this fault.

Other slips were run the same way. None of them is caught, since even a cell ratio of 1 keeps more than 160 mV.

.. list-table::
   :header-rows: 1

   * - Slip
     - Pull-down W/L (um)
     - Pass gate W/L (um)
     - read_snm at tt (mV)
   * - none
     - 1.0/0.15
     - 0.42/1.0
     - 430.4
   * - pass gates at the minimum length
     - 1.0/0.15
     - 0.42/0.15
     - 290.8
   * - pull-downs at the pass gates' size
     - 0.42/1.0
     - 0.42/1.0
     - 217.0
   * - pass gates at the pull-downs' size
     - 1.0/0.15
     - 1.0/0.15
     - 166.5
   * - lengths of the two pairs exchanged (the fault)
     - 1.0/1.0
     - 0.42/0.15
     - 57.5
   * - sizes of the two pairs exchanged
     - 0.42/1.0
     - 1.0/0.15
     - -0.2

Each figure is mean minus 3 sigma over seeds 1 to 40. The exchange of both sizes would be caught by far, but it repeats the slip that was tried on the first cut's cell, so the length exchange is kept.

Run time
--------

ngspice's own analysis time per run (``rusage all`` at the end of each deck, Total analysis time), mean and range over seeds 1 to 40. The cell_srrv figure covers both ramps. Scratch simulations shared the same two cores during the cell_srrv runs from ff_hot on and during every cell_snm run.

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_srrv (s)
     - cell_snm (s)
   * - tt
     - 0.68, 0.58 to 0.79
     - 0.075, 0.046 to 0.123
   * - ss_cold
     - 0.66, 0.57 to 0.82
     - 0.054, 0.046 to 0.064
   * - ff_hot
     - 0.92, 0.62 to 1.47
     - 0.062, 0.042 to 0.112
   * - sf_cold
     - 0.84, 0.57 to 1.26
     - 0.100, 0.045 to 0.186
   * - fs_hot
     - 0.79, 0.57 to 1.44
     - 0.102, 0.053 to 0.179
