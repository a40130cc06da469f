model_check parameters: a read of 0, the offset search on column 1 and the preamplifier noise
.param col=0 cell=0 q0=1
.include benches/model_check_path.spice
.include benches/model_check_stimulus.spice
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam release={release}

.control
set num_threads=1
set fails = 0
save v(q) v(sae) v(sae_src) v(wl_en_src) v(wl0) v(bl0) v(blb0) v(bl1) v(blb1)
+ v(xslice.xsa.in_p) v(xslice.xsa.in_n) v(xslice.xsa.out_p) v(xslice.xsa.out_n)
+ v(xslice.xsa.s_a) v(xslice.xsa.s_b) v(xslice.xsa.dec_a) v(xslice.xsa.dec_b)
+ i(vcell_bl) i(vcell_blb) i(vrest_bl) i(vrest_blb)

* read of a 0 on column 0, with 1 in the other cells of the column and q starting at 1
option trtol=1
tran 10p 5.5n 0 300p
let fingerprint = v(xslice.xsa.in_p) - v(xslice.xsa.in_n)
let split = v(bl0) - v(blb0)
let cell_current = i(vcell_bl) - i(vcell_blb)
let leak_current = i(vrest_blb) - i(vrest_bl)
let fp = 1e99
let t_sae_src = 1e99
let t_sae = 1e99
let t_wl_en_src = 1e99
let t_open = 1e99
let t_close = 1e99
let t_dec = 1e99
let t_q = 1e99
let split_sae = 1e99
let cell_charge = 1e99
let leak_charge = 1e99
meas tran fp find fingerprint at=release > /dev/null
meas tran t_sae_src when v(sae_src)=half rise=1 > /dev/null
meas tran t_sae when v(sae)=half rise=1 > /dev/null
meas tran t_wl_en_src when v(wl_en_src)=half rise=1 > /dev/null
meas tran t_open when v(wl0)=half rise=1 > /dev/null
meas tran t_close when v(wl0)=half fall=1 > /dev/null
meas tran t_dec when v(xslice.xsa.dec_b)=half rise=1 > /dev/null
meas tran t_q when v(q)=half fall=1 > /dev/null
meas tran split_sae find split at=t_sae > /dev/null
meas tran cell_charge integ cell_current from=t_wl_en_src to=t_sae > /dev/null
meas tran leak_charge integ leak_current from=t_open to=t_sae > /dev/null
let found = (fp lt 1e99) & (t_sae_src lt 1e99) & (t_sae lt 1e99) & (t_wl_en_src lt 1e99) & (t_open lt 1e99)
let found = found & (t_close lt 1e99) & (t_dec lt 1e99) & (t_q lt 1e99) & (split_sae lt 1e99)
let found = found & (cell_charge lt 1e99) & (leak_charge lt 1e99)
let found = found & (t_open lt t_close) & (t_close lt t_sae) & (t_sae lt t_dec) & (t_dec lt t_q)
if found
  let value = fp*1e3
  echo "read0 fingerprint_mv = $&value"
  let value = (t_sae - t_sae_src)*1e9
  echo "read0 sae_driver_ns = $&value"
  let value = (t_open - t_wl_en_src)*1e9
  echo "read0 wl_delay_ns = $&value"
  let value = (t_close - t_open)*1e9
  echo "read0 window_ns = $&value"
  let value = (t_sae - t_open)*1e9
  echo "read0 hold_ns = $&value"
  let value = cell_charge*1e15
  echo "read0 cell_charge_fc = $&value"
  let value = leak_charge*1e15
  echo "read0 leak_charge_fc = $&value"
  let value = split_sae*1e3
  echo "read0 split_mv = $&value"
  let value = (t_dec - t_sae)*1e9
  echo "read0 decision_ns = $&value"
  let value = (t_q - t_dec)*1e9
  echo "read0 q_fall_ns = $&value"
else
  set fails = 1
end

* offset search on column 1, with q starting at 0 so that each decision of 1 also times the
* rising output. The search bisects the gain of the injected current; the split that decides is
* found from the bitline splits of the last runs on either side. A ninth run at the top of the
* range times the output after a clear decision and adds a large input to the latch's fit.
alterparam col = 1
alterparam q0 = 0
reset
option trtol=7
set lo = -0.4
set hi = 0.4
set step = 0
repeat 9
  let m = ($lo + $hi)/2
  if $step = 8
    let m = 0.4
  end
  set mid = "$&m"
  let gain = m*(m gt 0)
  alter finject_blb gain = $&gain
  let gain = -gain
  alter finject_blb_couple gain = $&gain
  let gain = -m*(m lt 0)
  alter finject_bl gain = $&gain
  let gain = -gain
  alter finject_bl_couple gain = $&gain
  tran 10p 5n 0 300p
  let fingerprint = v(xslice.xsa.in_p) - v(xslice.xsa.in_n)
  let split = v(bl1) - v(blb1)
  let in_diff = v(xslice.xsa.in_p) - v(xslice.xsa.in_n)
  let out_diff = v(xslice.xsa.out_p) - v(xslice.xsa.out_n)
  let last = length(time) - 1
  let s_a_end = v(xslice.xsa.s_a)[last]
  let s_b_end = v(xslice.xsa.s_b)[last]
  let fp = 1e99
  let t_sae = 1e99
  let sv = 1e99
  let iv = 1e99
  let ov = 1e99
  let t_a = 1e99
  let t_b = 1e99
  let t_q = 1e99
  meas tran fp find fingerprint at=release > /dev/null
  meas tran t_sae when v(sae)=half rise=1 > /dev/null
  meas tran sv find split at=t_sae > /dev/null
  meas tran iv find in_diff at=t_sae > /dev/null
  meas tran ov find out_diff at=t_sae > /dev/null
  meas tran t_a when v(xslice.xsa.dec_a)=half rise=1 td=t_sae > /dev/null
  meas tran t_b when v(xslice.xsa.dec_b)=half rise=1 td=t_sae > /dev/null
  meas tran t_q when v(q)=half rise=1 td=t_sae > /dev/null
  if (fp eq 1e99) | (t_sae eq 1e99) | (sv eq 1e99) | (iv eq 1e99) | (ov eq 1e99)
    set fails = 1
  end

  * a latch still undecided at the end of the run is read from its outputs
  let one = s_a_end lt s_b_end
  if t_a lt t_b
    let one = 1
  end
  if t_b lt t_a
    let one = 0
  end
  let decision_ns = -1
  if one & (t_a lt 1e99)
    let decision_ns = (t_a - t_sae)*1e9
  end
  if (one eq 0) & (t_b lt 1e99)
    let decision_ns = (t_b - t_sae)*1e9
  end
  let q_rise_ns = -1
  if one & (t_a lt t_q) & (t_q lt 1e99)
    let q_rise_ns = (t_q - t_a)*1e9
  end
  if one
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let step = $step + 1
  set step = "$&step"
  let fp_mv = fp*1e3
  let split_mv = sv*1e3
  let in_mv = iv*1e3
  let out_mv = ov*1e3
  echo "trim $step inject=$mid fingerprint_mv=$&fp_mv split_mv=$&split_mv in_mv=$&in_mv out_mv=$&out_mv one=$&one decision_ns=$&decision_ns q_rise_ns=$&q_rise_ns"
end

* sampled noise: auto-zero closed, the state of every run before the clock edge
op
let value = v(xslice.xsa.in_p)
set hold_p = "$&value"
let value = v(xslice.xsa.in_n)
set hold_n = "$&value"
noise v(xslice.xsa.in_p, xslice.xsa.in_n) vnoise dec 20 1e6 1e11
let value = onoise_total*1e6
echo "noise sampled_uv = $&value"

* amplifying noise at the preamplifier outputs, 1 MHz to 1/(2 x 1.6 ns): auto-zero open and
* tails on, the inputs held at their auto-zero levels through noiseless resistors far below the band
alter vaz dc = $&supply
alter renable 1k
alter rhold_p 1e9
alter rhold_n 1e9
alter vhold_p dc = $hold_p
alter vhold_n dc = $hold_n
op
let value = v(xslice.xsa.sa_en)
echo "noise tail_enable_v = $&value"
noise v(xslice.xsa.out_p, xslice.xsa.out_n) vnoise dec 20 1e6 312.5e6
let value = onoise_total*1e6
echo "noise amplifying_uv = $&value"

if $fails = 1
  echo "model_check: a measurement of the parameter runs failed"
end
rusage
.endc
.end
