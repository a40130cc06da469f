phase_timing: phase drivers on the core's own loads, one read frame and one write frame
.include cells/fagus_core.spice
.include cells/sense_slice.spice
.include cells/array.spice

.csparam half={vdd/2}

* the phase drivers alone on vphase
vphase vdd_phase 0 {vdd}
vrest vdd_rest 0 {vdd}

* sequencer outputs as the d_cosim bridge gives them: 100 ps edges through 1k
* Read frame from 3 ns (word 1 of row 1), write frame from 11 ns on the same word.
vsel_in0_src sel_in0_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vsel_in1_src sel_in1_src 0 pwl(0 0 3n 0 3.1n {vdd})
vrow_in0_src row_in0_src 0 pwl(0 0 3n 0 3.1n {vdd})
vaz_n_in_src az_n_in_src 0 pwl(0 0 3n 0 3.1n {vdd} 9n {vdd} 9.1n 0)
vpre_n_in_src pre_n_in_src 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 11n 0 11.1n {vdd} 15n {vdd} 15.1n 0)
vwl_en_in_src wl_en_in_src 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
vsae_in_src sae_in_src 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
viso_in_src iso_in_src 0 pwl(0 0 11n 0 11.1n {vdd} 17n {vdd} 17.1n 0)
vwde_in_src wde_in_src 0 pwl(0 0 11n 0 11.1n {vdd} 15n {vdd} 15.1n 0)
vwdata_in_src wdata_in_src 0 pwl(0 0 11n 0 11.1n {vdd})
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

* the nmos column selects stay off through the read frame
let sel_pair = max(v(xcore.sel0), v(xcore.sel1))
meas tran read_sel_max max sel_pair from=3n to=11n

* energy of each frame
let phase_power = -v(vdd_phase) * i(vphase)
meas tran read_energy integ phase_power from=3n to=11n
meas tran write_energy integ phase_power from=11n to=19n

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
if vecmin(delays) > 0 & read_energy > 0 & write_energy > 0 & read_sel_max > -0.5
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
  let gaps[0] = pre_rise - az_rise
  let gaps[1] = wl_rise - pre_rise
  let read_order_ps = vecmin(gaps) * 1e12
  let gaps = vector(3)
  let gaps[0] = pre_rise_write - iso_rise
  let gaps[1] = wde_rise - pre_rise_write
  let gaps[2] = wl_rise_write - pre_rise_write
  let write_order_ps = vecmin(gaps) * 1e12
  * iso_in and wde_in leave on the same edge, so their delays subtract
  let write_select_ps = (wde_rise - sel_rise) * 1e12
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
