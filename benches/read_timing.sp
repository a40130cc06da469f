read_timing: decoder row, read timer and one 16-cell column read after a write, with a sense slice
.include cells/sense_slice.spice

.param late=1.4n edge=0.1n
.param s1=2n s2=10n
.csparam s2=10n
.csparam vdd={vdd}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vdec vdd_dec 0 {vdd}
vtim vdd_tim 0 {vdd}
vpre_supply vdd_pre 0 {vdd}

* sequencer outputs: write 1 to row 0, column 0 in the frame at s1, read it in the frame at s2
vrow row_src 0 pwl(0 {vdd} {s1+late} {vdd} {s1+late+edge} 0)
vsel0 sel0_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd})
vsel3 sel3_src 0 pwl(0 {vdd} {s1+late} {vdd} {s1+late+edge} 0)
vwdata wdata_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd})
vwl_en wl_en_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+2n} {vdd} {s1+late+2n+edge} 0
+ {s2+late} 0 {s2+late+edge} {vdd} {s2+late+2n} {vdd} {s2+late+2n+edge} 0)
vpre pre_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+4n} {vdd} {s1+late+4n+edge} 0
+ {s2+late} 0 {s2+late+edge} {vdd} {s2+late+4n} {vdd} {s2+late+4n+edge} 0)
viso iso_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+6n} {vdd} {s1+late+6n+edge} 0)
vwde wde_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+4n} {vdd} {s1+late+4n+edge} 0)
vaz az_src 0 pwl(0 0 {s2+late} 0 {s2+late+edge} {vdd})
vsae sae_src 0 pwl(0 0 {s2+late+2n} 0 {s2+late+2n+edge} {vdd} {s2+late+4n} {vdd} {s2+late+4n+edge} 0)
rrow0 row_src row_in0 1k
rrow1 row_src row_in1 1k
rrow2 row_src row_in2 1k
rrow3 row_src row_in3 1k
rsel0 sel0_src sel_in0 1k
rsel1 sel_in1 0 1k
rsel2 sel_in2 0 1k
rsel3 sel3_src sel_in3 1k
rwdata0 wdata_src wdata_in0 1k
rwdata1 wdata_in1 0 1k
rwdata2 wdata_in2 0 1k
rwdata3 wdata_in3 0 1k
rwl_en wl_en_src wl_en_in 1k
rpre pre_src pre_n_in 1k
riso iso_src iso_in 1k
rwde wde_src wde_in 1k
raz az_src az_n_in 1k
rsae sae_src sae_in 1k
rbias_en bias_en vdd 1k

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
xtimer wl_en wde wl_en_n rbl dwl vdd_tim 0 read_timer
crbl rbl 0 2f
cdwl dwl 0 3f
cwl_en wl_en 0 10f
xdec row0 row1 row2 row3 wl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_dec 0 row_decoder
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

* column 0: the read cell on wl0, and 15 cells that hold 0 against a read of 1
xcell0 bl0 blb0 wl0 vdd 0 bitcell
xcell1 bl0 blb0 wl1 vdd 0 bitcell
xcell2 bl0 blb0 wl2 vdd 0 bitcell
xcell3 bl0 blb0 wl3 vdd 0 bitcell
xcell4 bl0 blb0 wl4 vdd 0 bitcell
xcell5 bl0 blb0 wl5 vdd 0 bitcell
xcell6 bl0 blb0 wl6 vdd 0 bitcell
xcell7 bl0 blb0 wl7 vdd 0 bitcell
xcell8 bl0 blb0 wl8 vdd 0 bitcell
xcell9 bl0 blb0 wl9 vdd 0 bitcell
xcell10 bl0 blb0 wl10 vdd 0 bitcell
xcell11 bl0 blb0 wl11 vdd 0 bitcell
xcell12 bl0 blb0 wl12 vdd 0 bitcell
xcell13 bl0 blb0 wl13 vdd 0 bitcell
xcell14 bl0 blb0 wl14 vdd 0 bitcell
xcell15 bl0 blb0 wl15 vdd 0 bitcell
cbl0 bl0 0 8f
cblb0 blb0 0 8f

* the other 15 cells of row 0, a word-line load with their bitlines held at the supply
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
xmate15 vdd vdd wl0 vdd 0 bitcell

* unselected columns of the slice, cells and wire estimated
cbl1 bl1 0 20f
cblb1 blb1 0 20f
cbl2 bl2 0 20f
cblb2 blb2 0 20f
cbl3 bl3 0 20f
cblb3 blb3 0 20f

* slice, its bias, and the next stage on q
xbias bias_en vbias vdd 0 bias
cvbias vbias 0 20f
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata0 wde iso az_n sae vbias q vdd vdd_pre 0 sense_slice
cq q 0 15f
xqp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* read current of a separate cell holding 0, with its word line and bitlines at the supply
xprobe probe probe vdd vdd 0 bitcell
vprobe probe 0 {vdd}

* the read cell starts at 0, so the write flips it
.ic
+ v(xcell0.q)=0 v(xcell0.qb)={vdd}
+ v(xcell1.q)=0 v(xcell1.qb)={vdd}
+ v(xcell2.q)=0 v(xcell2.qb)={vdd}
+ v(xcell3.q)=0 v(xcell3.qb)={vdd}
+ v(xcell4.q)=0 v(xcell4.qb)={vdd}
+ v(xcell5.q)=0 v(xcell5.qb)={vdd}
+ v(xcell6.q)=0 v(xcell6.qb)={vdd}
+ v(xcell7.q)=0 v(xcell7.qb)={vdd}
+ v(xcell8.q)=0 v(xcell8.qb)={vdd}
+ v(xcell9.q)=0 v(xcell9.qb)={vdd}
+ v(xcell10.q)=0 v(xcell10.qb)={vdd}
+ v(xcell11.q)=0 v(xcell11.qb)={vdd}
+ v(xcell12.q)=0 v(xcell12.qb)={vdd}
+ v(xcell13.q)=0 v(xcell13.qb)={vdd}
+ v(xcell14.q)=0 v(xcell14.qb)={vdd}
+ v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xslice.xsa.q_int)=0 v(xslice.xsa.q_b)={vdd}
.ic v(xprobe.q)=0 v(xprobe.qb)={vdd}

.control
set num_threads=1
save v(bl0) v(blb0) v(wl0) v(sae) v(q) v(rbl) v(xcell0.q) i(vprobe) i(vdec) i(vtim) i(vpre_supply)
+ v(xslice.xsa.out_p) v(xslice.xsa.out_n)
* the step follows the truncation error, held tight, instead of a fixed 10 ps
option trtol=1
tran 10p 18n 0 300p

* a failed measure keeps its old value, so each one starts from a mark that fails the checks
let t_write_rise = -1
let t_write_fall = -1
let t_rise = -1
let t_fall = -1
let t_sae = -1
let write_rbl_min = -1
let t_flip = -1
let probe_i = 1
meas tran t_write_rise when v(wl0)=$&half rise=1 td=2n > /dev/null
meas tran t_write_fall when v(wl0)=$&half fall=1 td=2n > /dev/null
meas tran t_rise when v(wl0)=$&half rise=1 td=$&s2 > /dev/null
meas tran t_fall when v(wl0)=$&half fall=1 td=$&s2 > /dev/null
meas tran t_sae when v(sae)=$&half rise=1 td=$&s2 > /dev/null
meas tran write_rbl_min min v(rbl) from=2n to=$&s2 > /dev/null
meas tran t_flip when v(xcell0.q)=$&half rise=1 td=2n > /dev/null
meas tran probe_i find i(vprobe) at=1n > /dev/null

let ok = (t_write_rise gt 2n) & (t_write_fall gt t_write_rise) & (t_write_fall lt s2)
let ok = ok & (t_flip gt t_write_rise) & (t_flip lt s2) & (probe_i lt 0)
let ok = ok & (t_rise gt s2) & (t_fall gt t_rise) & (t_sae gt t_fall) & (write_rbl_min gt 0)
if ok
  let split = v(bl0) - v(blb0)
  let top = 99
  let bottom = 99
  let split_sae = 99
  let q_before = 99
  let q_after = 99
  let split_100 = 99
  let split_200 = 99
  let split_300 = 99
  let split_500 = 99
  let split_1000 = 99
  let charge_decoder = 99
  let charge_timer = 99
  let charge_precharge = 99
  let preamp_peak = -1
  meas tran top max v(blb0) from=$&s2 to=$&t_rise > /dev/null
  meas tran bottom find v(blb0) at=$&t_sae > /dev/null
  meas tran split_sae find split at=$&t_sae > /dev/null
  let t_mark = t_sae - 0.1n
  meas tran q_before find v(q) at=$&t_mark > /dev/null
  let t_mark = t_sae + 1n
  meas tran q_after find v(q) at=$&t_mark > /dev/null
  let t_mark = t_rise + 0.1n
  meas tran split_100 find split at=$&t_mark > /dev/null
  let t_mark = t_rise + 0.2n
  meas tran split_200 find split at=$&t_mark > /dev/null
  let t_mark = t_rise + 0.3n
  meas tran split_300 find split at=$&t_mark > /dev/null
  let t_mark = t_rise + 0.5n
  meas tran split_500 find split at=$&t_mark > /dev/null
  let t_mark = t_rise + 1n
  meas tran split_1000 find split at=$&t_mark > /dev/null
  let t_end = s2 + 8n
  meas tran charge_decoder integ i(vdec) from=$&s2 to=$&t_end > /dev/null
  meas tran charge_timer integ i(vtim) from=$&s2 to=$&t_end > /dev/null
  meas tran charge_precharge integ i(vpre_supply) from=$&s2 to=$&t_end > /dev/null
  let out_high = max(v(xslice.xsa.out_p), v(xslice.xsa.out_n))
  meas tran preamp_peak max out_high from=$&s2 to=$&t_end > /dev/null
  let found = (top lt 10) & (bottom lt 10) & (split_sae lt 10) & (q_before lt 10) & (q_after lt 10)
  let found = found & (split_100 lt 10) & (split_200 lt 10) & (split_300 lt 10) & (split_500 lt 10) & (split_1000 lt 10)
  let found = found & (charge_decoder lt 10) & (charge_timer lt 10) & (charge_precharge lt 10)
  let found = found & (preamp_peak gt half)
  if found
    let normal_split_mv = split_sae*1e3
    let swing_mv = (top - bottom)*1e3
    let wl_rise_ns = (t_rise - s2)*1e9
    let wl_fall_ns = (t_fall - s2)*1e9
    let sae_ns = (t_sae - s2)*1e9
    let split_100ps_mv = split_100*1e3
    let split_200ps_mv = split_200*1e3
    let split_300ps_mv = split_300*1e3
    let split_500ps_mv = split_500*1e3
    let split_1000ps_mv = split_1000*1e3
    let write_wl_ns = (t_write_fall - t_write_rise)*1e9
    let write_rbl_min_v = write_rbl_min
    let write_ns = (t_flip - t_write_rise)*1e9
    let cell_read_ua = -probe_i*1e6
    let read_errors = (q_before gt half) + (q_after lt half)
    let decoder_energy_fj = -charge_decoder*vdd*1e15
    let timer_energy_fj = -charge_timer*vdd*1e15
    let precharge_energy_fj = -charge_precharge*vdd*1e15
    let preamp_overshoot_v = max(preamp_peak - vdd, 0)
    print normal_split_mv swing_mv wl_rise_ns wl_fall_ns sae_ns
    print split_100ps_mv split_200ps_mv split_300ps_mv split_500ps_mv split_1000ps_mv
    print write_wl_ns write_ns write_rbl_min_v read_errors cell_read_ua
    print decoder_energy_fj timer_energy_fj precharge_energy_fj
    print preamp_overshoot_v
  else
    echo "read_timing: a bitline or output measure failed"
  end
else
  echo "read_timing: a word-line, sense-enable or replica measure failed"
end
rusage
.endc
.end
