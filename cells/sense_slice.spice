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

* data-line wire, four column pitches and the run to the amplifier
cdl dl vss 15f
cdlb dlb vss 15f

* bottom plates of the coupling caps, which the cap model leaves out; the amplifier's
* inner plate nodes are reached by their hierarchical names
cplate_p xsa.plate_p vss 3f
cplate_n xsa.plate_n vss 3f
.ends sense_slice
