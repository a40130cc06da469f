macro_pattern: whole macro writes and reads the march pattern at one corner
.include cells/fagus_core.spice
.include cells/sense_slice.spice
.include cells/array.spice
.include benches/seq_cosim.spice
.include benches/macro_pattern_stim.spice

* supplies: the core alone on vcore, so its energy is counted apart
vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* pin loads of the host side
cclk clk 0 5f
crst_n rst_n 0 5f
cslp slp 0 5f
ccen_n cen_n 0 5f
cwen_n wen_n 0 5f
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
ca4 a4 0 5f
ca5 a5 0 5f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

xseq clk rst_n slp cen_n wen_n a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 rdy
+ row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd_bench 0 seq_cosim

xcore row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en q0 q1 q2 q3 vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core 0 fagus_core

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
save v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd_core) i(vcore)
* XSPICE drops trtol to 1 once A devices are present, and at that setting this
* deck rejected 955 of 6099 time points in its first 120 ns. The default trtol
* and a relaxed reltol halved its run time, and the logic's 100 ps edges still
* set their own breakpoints.
set xtrtol=7
option reltol=3e-3
tran 100p $&stop_time
wrdata macro_pattern.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd_core) i(vcore)
rusage time
.endc
.end
