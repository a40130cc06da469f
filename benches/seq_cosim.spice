.subckt seq_cosim clk rst_n slp cen_n wen_n a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 rdy row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd vss

* pin loads
cin_clk clk vss 2f
cin_rst_n rst_n vss 2f
cin_slp slp vss 2f
cin_cen_n cen_n vss 2f
cin_wen_n wen_n vss 2f
cin_a0 a0 vss 2f
cin_a1 a1 vss 2f
cin_a2 a2 vss 2f
cin_a3 a3 vss 2f
cin_a4 a4 vss 2f
cin_a5 a5 vss 2f
cin_d0 d0 vss 2f
cin_d1 d1 vss 2f
cin_d2 d2 vss 2f
cin_d3 d3 vss 2f

* thresholds at half supply
aadc [clk rst_n slp cen_n wen_n a0 a1 a2 a3 a4 a5 d0 d1 d2 d3] [clk_d rst_n_d slp_d cen_n_d wen_n_d a0_d a1_d a2_d a3_d a4_d a5_d d0_d d1_d d2_d d3_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

xlogic clk_d rst_n_d slp_d cen_n_d wen_n_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d rdy
+ row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd vss seq_cosim_logic

.ends seq_cosim

* the same sequencer for a testbench that plays the host pins as digital events
.subckt seq_cosim_logic clk_d rst_n_d slp_d cen_n_d wen_n_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d rdy row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en vdd vss

* sequencer in icarus
* The kit's clock-to-output stands in the compiled wrapper, so the
* model's own output delay is set to its floor.
aseq [clk_d rst_n_d slp_d cen_n_d wen_n_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d] [rdy_d row_in3_d row_in2_d row_in1_d row_in0_d sel_in3_d sel_in2_d sel_in1_d sel_in0_d wl_en_in_d pre_n_in_d az_n_in_d iso_in_d wde_in_d sae_in_d wdata_in3_d wdata_in2_d wdata_in1_d wdata_in0_d bias_en_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fagus_seq_cosim.vvp"] delay=1p

* output levels
adac [rdy_d row_in0_d row_in1_d row_in2_d row_in3_d sel_in0_d sel_in1_d sel_in2_d sel_in3_d wl_en_in_d pre_n_in_d az_n_in_d iso_in_d wde_in_d sae_in_d wdata_in0_d wdata_in1_d wdata_in2_d wdata_in3_d bias_en_d] [rdy_s row_in0_s row_in1_s row_in2_s row_in3_s sel_in0_s sel_in1_s sel_in2_s sel_in3_s wl_en_in_s pre_n_in_s az_n_in_s iso_in_s wde_in_s sae_in_s wdata_in0_s wdata_in1_s wdata_in2_s wdata_in3_s bias_en_s] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* source impedance
rout_rdy rdy_s rdy 1k
rout_row_in0 row_in0_s row_in0 1k
rout_row_in1 row_in1_s row_in1 1k
rout_row_in2 row_in2_s row_in2 1k
rout_row_in3 row_in3_s row_in3 1k
rout_sel_in0 sel_in0_s sel_in0 1k
rout_sel_in1 sel_in1_s sel_in1 1k
rout_sel_in2 sel_in2_s sel_in2 1k
rout_sel_in3 sel_in3_s sel_in3 1k
rout_wl_en_in wl_en_in_s wl_en_in 1k
rout_pre_n_in pre_n_in_s pre_n_in 1k
rout_az_n_in az_n_in_s az_n_in 1k
rout_iso_in iso_in_s iso_in 1k
rout_wde_in wde_in_s wde_in 1k
rout_sae_in sae_in_s sae_in 1k
rout_wdata_in0 wdata_in0_s wdata_in0 1k
rout_wdata_in1 wdata_in1_s wdata_in1 1k
rout_wdata_in2 wdata_in2_s wdata_in2 1k
rout_wdata_in3 wdata_in3_s wdata_in3 1k
rout_bias_en bias_en_s bias_en 1k

.ends seq_cosim_logic
