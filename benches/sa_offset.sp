sense amplifier offset, trim search on the data-line split over a whole frame
.param split=0.02 kcell=5 vcm=1.2
.param s=8.8n edge=80p ph=1.4n tsae=3.4n
.csparam s={s}
.csparam edge={edge}
.csparam ph={ph}

* read word line against sense enable at half supply, from read_timing at this corner (tt here)
.param wl_r10=-1419p wl_r50=-1339p wl_r90=-1209p wl_f90=-1046p wl_f50=-986p wl_f10=-933p

vdd vdd 0 {vdd}

* amplifier under test on its own supply, q into the next stage
vamp vdd_amp 0 {vdd}
xdut dl dlb iso az_n sae vbias q vdd_amp 0 sense_amp
cplate_p xdut.plate_p 0 3f
cplate_n xdut.plate_n 0 3f
cq q 0 20f

* column model: four bitline pairs, precharge, mux and write driver
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge
cbl0 bl0 0 40f
cblb0 blb0 0 40f
cbl1 bl1 0 40f
cblb1 blb1 0 40f
cbl2 bl2 0 40f
cblb2 blb2 0 40f
cbl3 bl3 0 40f
cblb3 blb3 0 40f
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 0 0 sel_n0 sel_n1 vdd vdd dl dlb vdd 0 column_mux
xwd dl dlb vdd wde vdd 0 write_driver
cdl dl 0 30f
cdlb dlb 0 30f

* read current of column 0: a read cell's current on that word line, scaled by the split. the
* other side's pass gate is subtracted, because the word line couples into both bitlines alike
* and that coupling is no split.
fcell bl0 0 vread {max(-split,0)*kcell}
fcell_couple bl0 0 vreadb {-max(-split,0)*kcell}
fcellb blb0 0 vread {max(split,0)*kcell}
fcellb_couple blb0 0 vreadb {-max(split,0)*kcell}

* phases: write a 1 to column 1 in the frame before s, then read column 0
* the auto-zero of the frame before the write closes at 0.2 ns
vaz az_s 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+edge} 0 {s+ph} 0 {s+ph+edge} {vdd})
vpre pre_s 0 pwl(0 0 {s-8n+ph} 0 {s-8n+ph+edge} {vdd} {s-4n+ph} {vdd} {s-4n+ph+edge} 0 {s+ph} 0 {s+ph+edge} {vdd})
vwde wde_s 0 pwl(0 0 {s-8n+ph} 0 {s-8n+ph+edge} {vdd} {s-4n+ph} {vdd} {s-4n+ph+edge} 0)
viso iso_s 0 pwl(0 0 {s-8n+ph} 0 {s-8n+ph+edge} {vdd} {s-2n+ph} {vdd} {s-2n+ph+edge} 0)
vsae sae_s 0 pwl(0 0 {s+tsae} 0 {s+tsae+edge} {vdd})

* the nmos select rises only with iso, as the phase drivers raise it, so the read passes the pmos alone
vsel0 sel0_s 0 0
vsel1 sel1_s 0 pwl(0 0 {s-8n+ph} 0 {s-8n+ph+edge} {vdd} {s-2n+ph} {vdd} {s-2n+ph+edge} 0)
vsel_n0 sel_n0_s 0 pwl(0 {vdd} {s+ph} {vdd} {s+ph+edge} 0)
vsel_n1 sel_n1_s 0 pwl(0 0 {s+ph} 0 {s+ph+edge} {vdd})
raz az_s az_n 1k
rpre pre_s pre_n 1k
rwde wde_s wde 1k
riso iso_s iso 1k
rsel0 sel0_s sel0 1k
rsel1 sel1_s sel1 1k
rsel_n0 sel_n0_s sel_n0 1k
rsel_n1 sel_n1_s sel_n1 1k
rsae sae_s sae 1k

* bias, after the amplifier so that the amplifier's devices draw the same mismatch whatever the
* bias holds
xbias vdd vbias vdd 0 bias
cvbias vbias 0 70f

* threshold replicas, read from a slow gate ramp
xrep_sa rep_nd rep_ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep_nd rep_nd 0 0.05
vrep_ng rep_ng 0 pwl(0 0 13n {vdd})
xrep_sw rep_pd rep_pg rep_ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep_ps rep_ps 0 {vcm}
vrep_pd rep_ps rep_pd 0.05
erep_pg rep_pg rep_ps rep_ng 0 -1

* read cell under the corner's word line, its bitline held at the supply through the probe
.param twl={s+tsae+edge/2}
vwl wl_src 0 pwl(0 0 {twl+wl_r10-(wl_r50-wl_r10)/4} 0 {twl+wl_r10} {0.1*vdd} {twl+wl_r50} {0.5*vdd}
+ {twl+wl_r90} {0.9*vdd} {twl+wl_r90+(wl_r90-wl_r50)/4} {vdd} {twl+wl_f90-(wl_f50-wl_f90)/4} {vdd}
+ {twl+wl_f90} {0.9*vdd} {twl+wl_f50} {0.5*vdd} {twl+wl_f10} {0.1*vdd} {twl+wl_f10+(wl_f10-wl_f50)/4} 0)
rwl wl_src wl_read 1k
vread vdd read_bl 0
vreadb vdd read_blb 0
xread read_bl read_blb wl_read vdd 0 bitcell

* latches start in their idle states
.ic v(xdut.s_a)={vdd} v(xdut.s_b)={vdd} v(xdut.q_int)=0 v(xdut.q_b)={vdd} v(xdut.sa_en)={vdd} v(xdut.sa_hold)=0
.ic v(xdut.in_p)={vcm} v(xdut.in_n)={vcm}
.ic v(xread.q)=0 v(xread.qb)={vdd}

.control
set num_threads=1
set fails = 0

* auto-zero point and headroom before the word line, and the split's shape for a reference split
tran 50p 13.2n
let vin_p = 1e99
let vin_n = 1e99
let vsink = 1e99
let vgate = 1e99
let iamp = 1e99
let tsae_half = 1e99
let twl_rise = 1e99
let dref = 1e99
let bref = 1e99
meas tran vin_p find v(xdut.in_p) at=10.15n > /dev/null
meas tran vin_n find v(xdut.in_n) at=10.15n > /dev/null
meas tran vsink find v(xdut.sink) at=10.15n > /dev/null
meas tran vgate find v(xdut.gate_az) at=10.15n > /dev/null
meas tran iamp find i(vamp) at=10.15n > /dev/null
let supplyv = v(vdd)[0]
let halfv = supplyv/2
meas tran tsae_half when v(sae)=halfv rise=1 td=10n > /dev/null
meas tran twl_rise when v(wl_read)=halfv rise=1 td=9n > /dev/null
let dsplit = v(dl) - v(dlb)
let bsplit = v(blb0) - v(bl0)
meas tran dref find dsplit at=12.2n > /dev/null
meas tran bref find bsplit at=tsae_half > /dev/null
if vin_p = 1e99 | vin_n = 1e99 | vsink = 1e99 | vgate = 1e99 | iamp = 1e99
  set fails = 1
end
if tsae_half = 1e99 | twl_rise = 1e99 | dref = 1e99 | bref = 1e99
  set fails = 1
end
if dref < 0.005
  set fails = 1
end
let shape_100 = 1e99
let shape_200 = 1e99
let shape_300 = 1e99
let shape_500 = 1e99
let shape_1000 = 1e99
let tmark = twl_rise + 100p
meas tran shape_100 find bsplit at=tmark > /dev/null
let tmark = twl_rise + 200p
meas tran shape_200 find bsplit at=tmark > /dev/null
let tmark = twl_rise + 300p
meas tran shape_300 find bsplit at=tmark > /dev/null
let tmark = twl_rise + 500p
meas tran shape_500 find bsplit at=tmark > /dev/null
let tmark = twl_rise + 1000p
meas tran shape_1000 find bsplit at=tmark > /dev/null
if shape_100 = 1e99 | shape_200 = 1e99 | shape_300 = 1e99 | shape_500 = 1e99 | shape_1000 = 1e99
  set fails = 1
end
let leadv = (tsae_half - twl_rise)*1e9
set wl_lead = "$&leadv"
let shapev = shape_100/bref*100
set shape_100 = "$&shapev"
let shapev = shape_200/bref*100
set shape_200 = "$&shapev"
let shapev = shape_300/bref*100
set shape_300 = "$&shapev"
let shapev = shape_500/bref*100
set shape_500 = "$&shapev"
let shapev = shape_1000/bref*100
set shape_1000 = "$&shapev"
let vazv = (vin_p + vin_n)/2
let kcellv = 5*0.02/dref
set supply = "$&supplyv"
set vaz = "$&vazv"
set tail_vds = "$&vsink"
set vgate = "$&vgate"
set tail = "$&iamp"
set kcell = "$&kcellv"
alterparam vcm = $vaz
alterparam kcell = $kcell
reset

* the searches set the split by altering the cell sources in place, without a reset, since
* re-expanding the netlist took most of each step's time

* search with auto-zero; the split that decides is the mean of the data-line splits of the last
* runs on either side, and an end that never moved means no flip inside the range
set lo = -0.04
set hi = 0.04
set dlo = 1e99
set dhi = 1e99
repeat 9
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let drive = abs(m) * $kcell
  if m > 0
    alter @fcell[gain] = 0
    alter @fcell_couple[gain] = 0
    alter @fcellb[gain] = $&drive
    alter @fcellb_couple[gain] = -$&drive
  else
    alter @fcell[gain] = $&drive
    alter @fcell_couple[gain] = -$&drive
    alter @fcellb[gain] = 0
    alter @fcellb_couple[gain] = 0
  end
  tran 50p 13.2n
  let qv = 1e99
  let dv = 1e99
  meas tran qv find v(q) at=13.1n > /dev/null
  let dsplit = v(dl) - v(dlb)
  meas tran dv find dsplit at=12.2n > /dev/null
  if qv = 1e99 | dv = 1e99
    set fails = 1
  end
  if qv > $supply/2
    set hi = "$mid"
    set dhi = "$&dv"
  else
    set lo = "$mid"
    set dlo = "$&dv"
  end
end
if $dlo = 1e99 | $dhi = 1e99
  set fails = 1
end
let offsetv = ($dlo + $dhi)/2
set offset = "$&offsetv"

* thresholds by maximum-gm extrapolation at 50 mV drain bias
let gmn = deriv(-i(vrep_nd))*13e-9/$supply
let tn = 1e99
let gmnv = 1e99
let vgn = 1e99
let idn = 1e99
meas tran tn max_at gmn from=0.5n to=12.5n > /dev/null
meas tran gmnv find gmn at=tn > /dev/null
meas tran vgn find v(rep_ng) at=tn > /dev/null
meas tran idn find i(vrep_nd) at=tn > /dev/null
if tn = 1e99 | gmnv = 1e99 | vgn = 1e99 | idn = 1e99
  set fails = 1
end
let vth_sa = vgn + idn/gmnv - 0.025
let gmp = deriv(-i(vrep_ps))*13e-9/$supply
let tp = 1e99
let gmpv = 1e99
let vsgp = 1e99
let idp = 1e99
meas tran tp max_at gmp from=0.5n to=12.5n > /dev/null
meas tran gmpv find gmp at=tp > /dev/null
meas tran vsgp find v(rep_ng) at=tp > /dev/null
let idpv = -i(vrep_ps)
meas tran idp find idpv at=tp > /dev/null
if tp = 1e99 | gmpv = 1e99 | vsgp = 1e99 | idp = 1e99
  set fails = 1
end
let vth_sw = vsgp - idp/gmpv - 0.025
set vth_sa = "$&vth_sa"
set vth_sw = "$&vth_sw"

* search with auto-zero held open, inputs reset to the auto-zero point
let hold = vector(10)
let hold[1] = supplyv
let hold[2] = 0.2n
let hold[3] = supplyv
let hold[4] = 0.2n + edge
let hold[5] = supplyv
let hold[6] = s + ph
let hold[7] = supplyv
let hold[8] = s + ph + edge
let hold[9] = supplyv
alter @vaz[pwl] = [ $&hold ]
set lo = -0.08
set hi = 0.08
set dlo = 1e99
set dhi = 1e99
repeat 8
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let drive = abs(m) * $kcell
  if m > 0
    alter @fcell[gain] = 0
    alter @fcell_couple[gain] = 0
    alter @fcellb[gain] = $&drive
    alter @fcellb_couple[gain] = -$&drive
  else
    alter @fcell[gain] = $&drive
    alter @fcell_couple[gain] = -$&drive
    alter @fcellb[gain] = 0
    alter @fcellb_couple[gain] = 0
  end
  tran 50p 13.2n
  let qv = 1e99
  let dv = 1e99
  meas tran qv find v(q) at=13.1n > /dev/null
  let dsplit = v(dl) - v(dlb)
  meas tran dv find dsplit at=12.2n > /dev/null
  if qv = 1e99 | dv = 1e99
    set fails = 1
  end
  if qv > $supply/2
    set hi = "$mid"
    set dhi = "$&dv"
  else
    set lo = "$mid"
    set dlo = "$&dv"
  end
end
if $dlo = 1e99 | $dhi = 1e99
  set fails = 1
end
let rawv = ($dlo + $dhi)/2
set raw = "$&rawv"

if $fails = 0
  let offset_mv = $offset*1000
  let raw_offset_mv = $raw*1000
  let tail_vds_mv = $tail_vds*1000
  let sa_overdrive_mv = ($vaz - $vth_sa)*1000
  let az_switch_overdrive_mv = ($vaz - $vgate - $vth_sw)*1000
  let tail_ua = -$tail*1e6
  let wl_lead_ns = $wl_lead
  let shape_100ps_pct = $shape_100
  let shape_200ps_pct = $shape_200
  let shape_300ps_pct = $shape_300
  let shape_500ps_pct = $shape_500
  let shape_1000ps_pct = $shape_1000
  echo "offset_mv = $&offset_mv"
  echo "raw_offset_mv = $&raw_offset_mv"
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "tail_ua = $&tail_ua"
  echo "sa_overdrive_mv = $&sa_overdrive_mv"
  echo "az_switch_overdrive_mv = $&az_switch_overdrive_mv"
  echo "wl_lead_ns = $&wl_lead_ns"
  echo "shape_100ps_pct = $&shape_100ps_pct"
  echo "shape_200ps_pct = $&shape_200ps_pct"
  echo "shape_300ps_pct = $&shape_300ps_pct"
  echo "shape_500ps_pct = $&shape_500ps_pct"
  echo "shape_1000ps_pct = $&shape_1000ps_pct"
else
  echo "a measurement failed or a trim search did not bracket the flip"
end
rusage
.endc
.end
