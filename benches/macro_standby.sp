macro_standby: macro asleep with the clock stopped, core supply current
.include cells/fagus_core.spice
.include cells/sense_slice.spice
.include cells/array.spice
.include benches/seq_cosim.spice

vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* host pins: reset, then sleep, then the clock stops low
vclk_src clk_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0
+ 4.95n 0 5.05n {vdd} 5.95n {vdd} 6.05n 0 6.95n 0 7.05n {vdd} 7.95n {vdd} 8.05n 0 8.95n 0 9.05n {vdd} 9.95n {vdd} 10.05n 0
+ 10.95n 0 11.05n {vdd} 11.95n {vdd} 12.05n 0 12.95n 0 13.05n {vdd} 13.95n {vdd} 14.05n 0 14.95n 0 15.05n {vdd} 15.95n {vdd} 16.05n 0
+ 16.95n 0 17.05n {vdd} 17.95n {vdd} 18.05n 0 18.95n 0 19.05n {vdd} 19.95n {vdd} 20.05n 0 20.95n 0 21.05n {vdd} 21.95n {vdd} 22.05n 0
+ 22.95n 0 23.05n {vdd} 23.95n {vdd} 24.05n 0)
rclk clk_src clk 1k
vrst_src rst_src 0 pwl(0 0 4n 0 4.1n {vdd})
rrst rst_src rst_n 1k
vslp_src slp_src 0 pwl(0 0 8n 0 8.1n {vdd})
rslp slp_src slp 1k
rcen_n cen_n vdd_bench 1k
rwen_n wen_n vdd_bench 1k
ra0 a0 0 1k
ra1 a1 0 1k
ra2 a2 0 1k
ra3 a3 0 1k
ra4 a4 0 1k
ra5 a5 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
cclk clk 0 5f
crst_n rst_n 0 5f
cslp slp 0 5f

xseq clk rst_n slp cen_n wen_n a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 rdy
+ row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd_bench 0 seq_cosim

xcore row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en q0 q1 q2 q3 vdd_core vdd_core vdd_core vdd_core vdd_core vdd_core 0 fagus_core

* next stage on each output
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

.control
set num_threads=1
save i(vcore) v(bias_en) v(xcore.vbias)
tran 100p 300n
meas tran vbias_sleep find v(xcore.vbias) at=300n
meas tran idd avg i(vcore) from=200n to=300n
if vbias_sleep < 0.05
  let standby_ua = -idd * 1e6
  print standby_ua
end
rusage
.endc
.end
