Sense amplifier offset
======================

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

The offset compensation search covers plus and minus 40 mV in 9 steps (0.16 mV) and the raw search plus and minus 80 mV in 8 steps (0.63 mV). Each step is under a tenth of the sigma that its search estimates, and an error spread evenly over one step adds about 0.05 mV in quadrature to a sigma near 2 mV. The final run at the search's midpoint was dropped, and the split that decides is the mean of the data-line splits of the last runs on either side. The deck keeps ngspice's default solver options. In the CI run of commit f062181 the 40 runs of a corner took 3.6 to 4.1 core-minutes, 5.4 to 6.1 s a run, against about 8.2 s a run for the ramp deck (note 'CPU of each bench').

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
