macro_pattern: whole macro writes and reads the march pattern at one corner
.include cells/fagus_core.spice
.include cells/sense_slice.spice
.include cells/array.spice
.include benches/seq_cosim.spice
.include benches/macro_pattern_stim.spice

* supplies, one for each core block so that its energy is counted apart
vphase vdd_phase 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
varray vdd_array 0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vslice vdd_slice 0 {vdd}
vbias vdd_bias 0 {vdd}
vbench vdd_bench 0 {vdd}

* The host pins drive nothing but the sequencer's logic, so they come as
* digital events and the analog steps are not cut at their edges.
xseq clk_d rst_n_d slp_d cen_n_d wen_n_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d rdy
+ row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd_bench 0 seq_cosim_logic

xcore row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en q0 q1 q2 q3 vdd_phase vdd_decoder vdd_array vdd_precharge vdd_slice vdd_bias 0 fagus_core

* next stage on each output: wire and an input inverter
cq0 q0 0 15f
cq1 q1 0 15f
cq2 q2 0 15f
cq3 q3 0 15f
xqp0 qn0 q0 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn0 qn0 q0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp1 qn1 q1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1 qn1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp2 qn2 q2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 qn2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp3 qn3 q3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn3 qn3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3)
save v(vdd_phase) i(vphase) v(vdd_decoder) i(vdecoder) v(vdd_array) i(varray) v(vdd_precharge) i(vprecharge) v(vdd_slice) i(vslice) v(vdd_bias) i(vbias)
* tolerances from the run-time study on the first five words
* XSPICE lowers trtol to 1 once A devices are present, so it is set back to
* its analog default. reltol stays at its default, since 3e-3 moved the worst
* access at ss_cold by 2 %. The 1 ns step limit lets quiet stretches pass in a
* few points, and KLU factors this matrix about four times faster than Sparse.
set xtrtol=7
option vntol=1e-4 abstol=1e-10 bypass=1 klu
tran 100p $&stop_time 0 1n
wrdata macro_pattern.txt v(q0) v(q1) v(q2) v(q3) v(vdd_phase) i(vphase) v(vdd_decoder) i(vdecoder) v(vdd_array) i(varray) v(vdd_precharge) i(vprecharge) v(vdd_slice) i(vslice) v(vdd_bias) i(vbias)
rusage all
.endc
.end
