* read path of model_check: slice, decoder row, read timer and one 16-cell column
* The slice comes first, so that it draws the first mismatch of the seed in every deck that
* includes this file. Nothing that draws mismatch may be placed ahead of it.

* slice and its next stage on q
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata0 wde iso az_n sae vbias q vdd vdd 0 sense_slice
cq q 0 20f

* bias
xbias bias_en vbias vdd 0 bias
cvbias vbias 0 20f

* phase drivers with the core's phase wires
xphase row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ wl_en pre_n az_n iso wde sae wdata0 wdata1 wdata2 wdata3 vdd 0 phase_drivers
cpre_n pre_n 0 30f
caz_n az_n 0 20f
ciso iso 0 20f
csae sae 0 20f
cwde wde 0 15f
csel0 sel0 0 15f
cseln0 sel_n0 0 15f
csel1 sel1 0 15f
cseln1 sel_n1 0 15f
csel2 sel2 0 15f
cseln2 sel_n2 0 15f
csel3 sel3 0 15f
cseln3 sel_n3 0 15f
cwdata0 wdata0 0 5f
cwdata1 wdata1 0 5f
cwdata2 wdata2 0 5f
cwdata3 wdata3 0 5f

* gate loads of the other three slices, estimated
cpre_n_slices pre_n 0 75f
caz_n_slices az_n 0 6f
ciso_slices iso 0 20f
cwde_slices wde 0 27f
csae_slices sae 0 20f
csel0_slices sel0 0 9f
cseln0_slices sel_n0 0 9f
csel1_slices sel1 0 9f
cseln1_slices sel_n1 0 9f
csel2_slices sel2 0 9f
cseln2_slices sel_n2 0 9f
csel3_slices sel3 0 9f
cseln3_slices sel_n3 0 9f

* read timer and decoder with their wires
xtimer wl_en wde wl_en_n rbl dwl vdd 0 read_timer
crbl rbl 0 2f
cdwl dwl 0 3f
cwl_en wl_en 0 10f
xdec row0 row1 row2 row3 wl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
cwl_en_n wl_en_n 0 10f
crow0 row0 0 5f
crow1 row1 0 5f
crow2 row2 0 5f
crow3 row3 0 5f
cwl0 wl0 0 20f
cwl1 wl1 0 20f
cwl2 wl2 0 20f
cwl3 wl3 0 20f
cwl4 wl4 0 20f
cwl5 wl5 0 20f
cwl6 wl6 0 20f
cwl7 wl7 0 20f
cwl8 wl8 0 20f
cwl9 wl9 0 20f
cwl10 wl10 0 20f
cwl11 wl11 0 20f
cwl12 wl12 0 20f
cwl13 wl13 0 20f
cwl14 wl14 0 20f
cwl15 wl15 0 20f

* column 0: the read cell on wl0 and 15 cells on the other rows, each group behind its own
* current probes
xcell0 cell_bl cell_blb wl0 vdd 0 bitcell
vcell_bl bl0 cell_bl 0
vcell_blb blb0 cell_blb 0
xcell1 rest_bl rest_blb wl1 vdd 0 bitcell
xcell2 rest_bl rest_blb wl2 vdd 0 bitcell
xcell3 rest_bl rest_blb wl3 vdd 0 bitcell
xcell4 rest_bl rest_blb wl4 vdd 0 bitcell
xcell5 rest_bl rest_blb wl5 vdd 0 bitcell
xcell6 rest_bl rest_blb wl6 vdd 0 bitcell
xcell7 rest_bl rest_blb wl7 vdd 0 bitcell
xcell8 rest_bl rest_blb wl8 vdd 0 bitcell
xcell9 rest_bl rest_blb wl9 vdd 0 bitcell
xcell10 rest_bl rest_blb wl10 vdd 0 bitcell
xcell11 rest_bl rest_blb wl11 vdd 0 bitcell
xcell12 rest_bl rest_blb wl12 vdd 0 bitcell
xcell13 rest_bl rest_blb wl13 vdd 0 bitcell
xcell14 rest_bl rest_blb wl14 vdd 0 bitcell
xcell15 rest_bl rest_blb wl15 vdd 0 bitcell
vrest_bl bl0 rest_bl 0
vrest_blb blb0 rest_blb 0
cbl0 bl0 0 8f
cblb0 blb0 0 8f

* the other cells of row 0, a word-line load with their bitlines held at the supply
xmate1 vdd vdd wl0 vdd 0 bitcell
xmate2 vdd vdd wl0 vdd 0 bitcell
xmate3 vdd vdd wl0 vdd 0 bitcell
xmate4 vdd vdd wl0 vdd 0 bitcell
xmate5 vdd vdd wl0 vdd 0 bitcell
xmate6 vdd vdd wl0 vdd 0 bitcell
xmate7 vdd vdd wl0 vdd 0 bitcell
xmate8 vdd vdd wl0 vdd 0 bitcell
xmate9 vdd vdd wl0 vdd 0 bitcell
xmate10 vdd vdd wl0 vdd 0 bitcell
xmate11 vdd vdd wl0 vdd 0 bitcell
xmate12 vdd vdd wl0 vdd 0 bitcell
xmate13 vdd vdd wl0 vdd 0 bitcell
xmate14 vdd vdd wl0 vdd 0 bitcell

* the sixteenth cell of row 0 reads into the supply through two probes; its current sets the
* shape of the split that the offset search applies to column 1
xreplica replica_bl replica_blb wl0 vdd 0 bitcell
vreplica_bl vdd replica_bl 0
vreplica_blb vdd replica_blb 0

* unselected columns of the slice, cells and wire estimated
cbl1 bl1 0 20f
cblb1 blb1 0 20f
cbl2 bl2 0 20f
cblb2 blb2 0 20f
cbl3 bl3 0 20f
cblb3 blb3 0 20f
