* whole sense slice under test, amplifier on its own supply, q into the next stage
vamp vdd_amp 0 {vdd}
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 0 0 sel_n0 sel_n1 vdd vdd vdd wde iso az_n sae vbias q vdd_amp vdd 0 sense_slice
cq q 0 20f

* bitlines of the four columns
cbl0 bl0 0 40f
cblb0 blb0 0 40f
cbl1 bl1 0 40f
cblb1 blb1 0 40f
cbl2 bl2 0 40f
cblb2 blb2 0 40f
cbl3 bl3 0 40f
cblb3 blb3 0 40f

