* fagus-sense analog core: phase drivers, decoder, array, four sense slices and the bias
* each block has its own supply pin, so that a bench can count its energy apart
.subckt fagus_core row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en q0 q1 q2 q3 vdd_phase vdd_decoder vdd_array vdd_precharge vdd_slice vdd_bias vss

* phase drivers
xpd row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in wdata_in0 wdata_in1 wdata_in2 wdata_in3 row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wl_en pre_n az_n iso wde sae wdata0 wdata1 wdata2 wdata3 vdd_phase vss phase_drivers

* the phase wires across the four slices are drawn in each slice and come with its extraction

* read timer and decoder
xtimer wl_en wde wl_en_n rbl dwl vdd_decoder vss read_timer
cwl_en wl_en vss 10f
crbl rbl vss 2f
cdwl dwl vss 3f
xdec row0 row1 row2 row3 wl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss row_decoder
cwl_en_n wl_en_n vss 10f
crow0 row0 vss 5f
crow1 row1 vss 5f
crow2 row2 vss 5f
crow3 row3 vss 5f

* array with word-line and bitline wire
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_array vss array
cwl0 wl0 vss 20f
cwl1 wl1 vss 20f
cwl2 wl2 vss 20f
cwl3 wl3 vss 20f
cwl4 wl4 vss 20f
cwl5 wl5 vss 20f
cwl6 wl6 vss 20f
cwl7 wl7 vss 20f
cwl8 wl8 vss 20f
cwl9 wl9 vss 20f
cwl10 wl10 vss 20f
cwl11 wl11 vss 20f
cwl12 wl12 vss 20f
cwl13 wl13 vss 20f
cwl14 wl14 vss 20f
cwl15 wl15 vss 20f
cbl0 bl0 vss 8f
cblb0 blb0 vss 8f
cbl1 bl1 vss 8f
cblb1 blb1 vss 8f
cbl2 bl2 vss 8f
cblb2 blb2 vss 8f
cbl3 bl3 vss 8f
cblb3 blb3 vss 8f
cbl4 bl4 vss 8f
cblb4 blb4 vss 8f
cbl5 bl5 vss 8f
cblb5 blb5 vss 8f
cbl6 bl6 vss 8f
cblb6 blb6 vss 8f
cbl7 bl7 vss 8f
cblb7 blb7 vss 8f
cbl8 bl8 vss 8f
cblb8 blb8 vss 8f
cbl9 bl9 vss 8f
cblb9 blb9 vss 8f
cbl10 bl10 vss 8f
cblb10 blb10 vss 8f
cbl11 bl11 vss 8f
cblb11 blb11 vss 8f
cbl12 bl12 vss 8f
cblb12 blb12 vss 8f
cbl13 bl13 vss 8f
cblb13 blb13 vss 8f
cbl14 bl14 vss 8f
cblb14 blb14 vss 8f
cbl15 bl15 vss 8f
cblb15 blb15 vss 8f

* sense slices, bit b on columns 4b to 4b+3
xsl0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata0 wde iso az_n sae vbias q0 vdd_slice vdd_precharge vss sense_slice
xsl1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata1 wde iso az_n sae vbias q1 vdd_slice vdd_precharge vss sense_slice
xsl2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata2 wde iso az_n sae vbias q2 vdd_slice vdd_precharge vss sense_slice
xsl3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata3 wde iso az_n sae vbias q3 vdd_slice vdd_precharge vss sense_slice

* bias
xbias bias_en vbias vdd_bias vss bias
cvbias vbias vss 20f
.ends fagus_core
