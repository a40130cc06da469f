* sense slice: four columns of precharge, mux, write driver and sense amplifier
.subckt sense_slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata wde iso az_n sae vbias q vdd vdd_pre vss

* precharge, on its own supply pin so that the bitline energy is counted apart
xpre0 bl0 blb0 pre_n vdd_pre precharge
xpre1 bl1 blb1 pre_n vdd_pre precharge
xpre2 bl2 blb2 pre_n vdd_pre precharge
xpre3 bl3 blb3 pre_n vdd_pre precharge

* mux and write driver
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 dl dlb vdd vss column_mux
xwd dl dlb wdata wde vdd vss write_driver

* amplifier
xsa dl dlb iso az_n sae vbias q vdd vss sense_amp

.ends sense_slice
