phase_timing: phase drivers on the core's own loads, one read frame and one write frame
.include cells/fagus_core.spice
.include cells/sense_slice.spice
.include cells/array.spice

.csparam half={vdd/2}

* the phase drivers alone on vphase
vphase vdd_phase 0 {vdd}
vrest vdd_rest 0 {vdd}

* sequencer outputs as the d_cosim bridge gives them: 100 ps edges through 1k
* Read frame from the clock edge at 1.6 ns (word 1 of row 1), write frame from
* 9.6 ns on the same word. Each output crosses half supply its own rise or fall
* delay after its edge, as the wrapper delays it.
.include benches/seq_delays.spice
.param read_edge=1.6n write_edge=9.6n frame_end=17.6n ramp=100p
.csparam read_from={read_edge} write_from={write_edge} write_to={frame_end}
vsel_in0_src sel_in0_src 0 pwl(0 {vdd} {read_edge+seq_sel0_fall-ramp/2} {vdd} {read_edge+seq_sel0_fall+ramp/2} 0)
vsel_in1_src sel_in1_src 0 pwl(0 0 {read_edge+seq_sel1_rise-ramp/2} 0 {read_edge+seq_sel1_rise+ramp/2} {vdd})
vrow_in0_src row_in0_src 0 pwl(0 0 {read_edge+seq_row0_rise-ramp/2} 0 {read_edge+seq_row0_rise+ramp/2} {vdd})
vaz_n_in_src az_n_in_src 0 pwl(0 0 {read_edge+seq_az_n_rise-ramp/2} 0 {read_edge+seq_az_n_rise+ramp/2} {vdd}
+ {read_edge+6n+seq_az_n_fall-ramp/2} {vdd} {read_edge+6n+seq_az_n_fall+ramp/2} 0)
vpre_n_in_src pre_n_in_src 0 pwl(0 0 {read_edge+seq_pre_n_rise-ramp/2} 0 {read_edge+seq_pre_n_rise+ramp/2} {vdd}
+ {read_edge+4n+seq_pre_n_fall-ramp/2} {vdd} {read_edge+4n+seq_pre_n_fall+ramp/2} 0
+ {write_edge+seq_pre_n_rise-ramp/2} 0 {write_edge+seq_pre_n_rise+ramp/2} {vdd}
+ {write_edge+4n+seq_pre_n_fall-ramp/2} {vdd} {write_edge+4n+seq_pre_n_fall+ramp/2} 0)
vwl_en_in_src wl_en_in_src 0 pwl(0 0 {read_edge+seq_wl_en_rise-ramp/2} 0 {read_edge+seq_wl_en_rise+ramp/2} {vdd}
+ {read_edge+2n+seq_wl_en_fall-ramp/2} {vdd} {read_edge+2n+seq_wl_en_fall+ramp/2} 0
+ {write_edge+seq_wl_en_rise-ramp/2} 0 {write_edge+seq_wl_en_rise+ramp/2} {vdd}
+ {write_edge+2n+seq_wl_en_fall-ramp/2} {vdd} {write_edge+2n+seq_wl_en_fall+ramp/2} 0)
vsae_in_src sae_in_src 0 pwl(0 0 {read_edge+2n+seq_sae_rise-ramp/2} 0 {read_edge+2n+seq_sae_rise+ramp/2} {vdd}
+ {read_edge+4n+seq_sae_fall-ramp/2} {vdd} {read_edge+4n+seq_sae_fall+ramp/2} 0)
viso_in_src iso_in_src 0 pwl(0 0 {write_edge+seq_iso_rise-ramp/2} 0 {write_edge+seq_iso_rise+ramp/2} {vdd}
+ {write_edge+6n+seq_iso_fall-ramp/2} {vdd} {write_edge+6n+seq_iso_fall+ramp/2} 0)
vwde_in_src wde_in_src 0 pwl(0 0 {write_edge+seq_wde_rise-ramp/2} 0 {write_edge+seq_wde_rise+ramp/2} {vdd}
+ {write_edge+4n+seq_wde_fall-ramp/2} {vdd} {write_edge+4n+seq_wde_fall+ramp/2} 0)
vwdata_in_src wdata_in_src 0 pwl(0 0 {write_edge+seq_wdata0_rise-ramp/2} 0 {write_edge+seq_wdata0_rise+ramp/2} {vdd})
rsel_in0 sel_in0_src sel_in0 1k
rsel_in1 sel_in1_src sel_in1 1k
rsel_in2 0 sel_in2 1k
rsel_in3 0 sel_in3 1k
rrow_in0 row_in0_src row_in0 1k
rrow_in1 0 row_in1 1k
rrow_in2 0 row_in2 1k
rrow_in3 0 row_in3 1k
raz_n_in az_n_in_src az_n_in 1k
rpre_n_in pre_n_in_src pre_n_in 1k
rwl_en_in wl_en_in_src wl_en_in 1k
rsae_in sae_in_src sae_in 1k
riso_in iso_in_src iso_in 1k
rwde_in wde_in_src wde_in 1k
rwdata_in0 wdata_in_src wdata_in0 1k
rwdata_in1 wdata_in_src wdata_in1 1k
rwdata_in2 wdata_in_src wdata_in2 1k
rwdata_in3 wdata_in_src wdata_in3 1k
rbias_en vdd_rest bias_en 1k

xcore row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3 wl_en_in pre_n_in az_n_in iso_in wde_in sae_in
+ wdata_in0 wdata_in1 wdata_in2 wdata_in3 bias_en q0 q1 q2 q3 vdd_phase vdd_rest vdd_rest vdd_rest vdd_rest vdd_rest 0 fagus_core

* next stage on each output
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

.control
set num_threads=1
save v(sel_in1_src) v(az_n_in_src) v(pre_n_in_src) v(wl_en_in_src) v(sae_in_src) v(iso_in_src) v(wde_in_src)
save v(xcore.sel1) v(xcore.sel_n1) v(xcore.az_n) v(xcore.pre_n) v(xcore.wl_en) v(xcore.wl1) v(xcore.sae)
save v(xcore.iso) v(xcore.wde) v(xcore.sel0) v(vdd_phase) i(vphase)

* a measure that fails keeps this value, and the check below refuses it
let missing = -1
let az_rise = missing
let pre_rise = missing
let wl_en_rise = missing
let wl_rise = missing
let sel_rise = missing
let sel_n_fall = missing
let sae_rise = missing
let wl_en_fall = missing
let sae_fall = missing
let pre_fall = missing
let az_fall = missing
let iso_rise = missing
let pre_rise_write = missing
let wde_rise = missing
let wl_rise_write = missing
let wde_fall = missing
let iso_fall = missing
let read_energy = missing
let write_energy = missing
let read_sel_max = missing
let az_at = missing
let pre_at = missing
let wl_at = missing
let iso_at = missing
let sel_at = missing
let pre_write_at = missing
let wde_at = missing
let wl_write_at = missing

option klu
tran 20p 19n

* delays from the sequencer output at half supply to the phase net at half supply
meas tran az_rise trig v(az_n_in_src) val=$&half rise=1 targ v(xcore.az_n) val=$&half rise=1
meas tran pre_rise trig v(pre_n_in_src) val=$&half rise=1 targ v(xcore.pre_n) val=$&half rise=1
meas tran wl_en_rise trig v(wl_en_in_src) val=$&half rise=1 targ v(xcore.wl_en) val=$&half rise=1
meas tran wl_rise trig v(wl_en_in_src) val=$&half rise=1 targ v(xcore.wl1) val=$&half rise=1
meas tran sel_n_fall trig v(sel_in1_src) val=$&half rise=1 targ v(xcore.sel_n1) val=$&half fall=1
meas tran sae_rise trig v(sae_in_src) val=$&half rise=1 targ v(xcore.sae) val=$&half rise=1
meas tran wl_en_fall trig v(wl_en_in_src) val=$&half fall=1 targ v(xcore.wl_en) val=$&half fall=1
meas tran sae_fall trig v(sae_in_src) val=$&half fall=1 targ v(xcore.sae) val=$&half fall=1
meas tran pre_fall trig v(pre_n_in_src) val=$&half fall=1 targ v(xcore.pre_n) val=$&half fall=1
meas tran az_fall trig v(az_n_in_src) val=$&half fall=1 targ v(xcore.az_n) val=$&half fall=1
meas tran iso_rise trig v(iso_in_src) val=$&half rise=1 targ v(xcore.iso) val=$&half rise=1
meas tran sel_rise trig v(iso_in_src) val=$&half rise=1 targ v(xcore.sel1) val=$&half rise=1
meas tran pre_rise_write trig v(pre_n_in_src) val=$&half rise=2 targ v(xcore.pre_n) val=$&half rise=2
meas tran wde_rise trig v(wde_in_src) val=$&half rise=1 targ v(xcore.wde) val=$&half rise=1
meas tran wl_rise_write trig v(wl_en_in_src) val=$&half rise=2 targ v(xcore.wl1) val=$&half rise=2
meas tran wde_fall trig v(wde_in_src) val=$&half fall=1 targ v(xcore.wde) val=$&half fall=1
meas tran iso_fall trig v(iso_in_src) val=$&half fall=1 targ v(xcore.iso) val=$&half fall=1

* moments of the events whose order is judged, since each sequencer output
* leaves its edge at its own time
meas tran az_at when v(xcore.az_n)=$&half rise=1
meas tran pre_at when v(xcore.pre_n)=$&half rise=1
meas tran wl_at when v(xcore.wl1)=$&half rise=1
meas tran iso_at when v(xcore.iso)=$&half rise=1
meas tran sel_at when v(xcore.sel1)=$&half rise=1
meas tran pre_write_at when v(xcore.pre_n)=$&half rise=2
meas tran wde_at when v(xcore.wde)=$&half rise=1
meas tran wl_write_at when v(xcore.wl1)=$&half rise=2

* the nmos column selects stay off through the read frame
let sel_pair = max(v(xcore.sel0), v(xcore.sel1))
meas tran read_sel_max max sel_pair from=$&read_from to=$&write_from

* energy of each frame
let phase_power = -v(vdd_phase) * i(vphase)
meas tran read_energy integ phase_power from=$&read_from to=$&write_from
meas tran write_energy integ phase_power from=$&write_from to=$&write_to

let delays = vector(17)
let delays[0] = az_rise
let delays[1] = pre_rise
let delays[2] = wl_en_rise
let delays[3] = wl_rise
let delays[4] = sel_rise
let delays[5] = sel_n_fall
let delays[6] = sae_rise
let delays[7] = wl_en_fall
let delays[8] = sae_fall
let delays[9] = pre_fall
let delays[10] = az_fall
let delays[11] = iso_rise
let delays[12] = pre_rise_write
let delays[13] = wde_rise
let delays[14] = wl_rise_write
let delays[15] = wde_fall
let delays[16] = iso_fall
let moments = vector(8)
let moments[0] = az_at
let moments[1] = pre_at
let moments[2] = wl_at
let moments[3] = iso_at
let moments[4] = sel_at
let moments[5] = pre_write_at
let moments[6] = wde_at
let moments[7] = wl_write_at
if vecmin(delays) > 0 & vecmin(moments) > 0 & read_energy > 0 & write_energy > 0 & read_sel_max > -0.5
  let az_rise_ns = az_rise * 1e9
  let pre_rise_ns = pre_rise * 1e9
  let wl_rise_ns = wl_rise * 1e9
  let sel_rise_ns = sel_rise * 1e9
  let sel_n_fall_ns = sel_n_fall * 1e9
  let sae_rise_ns = sae_rise * 1e9
  let sae_fall_ns = sae_fall * 1e9
  let wl_en_rise_ns = wl_en_rise * 1e9
  let wl_en_fall_ns = wl_en_fall * 1e9
  let pre_fall_ns = pre_fall * 1e9
  let az_fall_ns = az_fall * 1e9
  let iso_rise_ns = iso_rise * 1e9
  let wde_rise_ns = wde_rise * 1e9
  let wde_fall_ns = wde_fall * 1e9
  let iso_fall_ns = iso_fall * 1e9
  let gaps = vector(2)
  let gaps[0] = pre_at - az_at
  let gaps[1] = wl_at - pre_at
  let read_order_ps = vecmin(gaps) * 1e12
  let gaps = vector(3)
  let gaps[0] = pre_write_at - iso_at
  let gaps[1] = wde_at - pre_write_at
  let gaps[2] = wl_write_at - pre_write_at
  let write_order_ps = vecmin(gaps) * 1e12
  let write_select_ps = (wde_at - sel_at) * 1e12
  let read_sel_mv = read_sel_max * 1e3
  let phase_read_pj = read_energy * 1e12
  let phase_write_pj = write_energy * 1e12
  print az_rise_ns pre_rise_ns wl_en_rise_ns wl_rise_ns sel_rise_ns sel_n_fall_ns sae_rise_ns
  print wl_en_fall_ns sae_fall_ns pre_fall_ns az_fall_ns iso_rise_ns wde_rise_ns wde_fall_ns iso_fall_ns
  print read_order_ps write_order_ps write_select_ps read_sel_mv phase_read_pj phase_write_pj
else
  echo "phase_timing: a delay or a frame energy was not measured"
end
rusage
.endc
.end
