model_check read: a 1 read from column 0 after a clock edge at time zero, q starting at 0
.param col=0 cell=1 q0=0
.include benches/model_check_path.spice
.include benches/model_check_stimulus.spice
.csparam half={vdd/2}
.csparam release={release}

.control
set num_threads=1
save v(q) v(sae) v(wl0) v(bl0) v(blb0) v(xslice.xsa.in_p) v(xslice.xsa.in_n)
option trtol=1
tran 10p 5.5n 0 300p
let fingerprint = v(xslice.xsa.in_p) - v(xslice.xsa.in_n)
let split = v(bl0) - v(blb0)
let fp = 1e99
let t_open = 1e99
let t_close = 1e99
let t_sae = 1e99
let t_q = 1e99
let split_sae = 1e99
meas tran fp find fingerprint at=release > /dev/null
meas tran t_open when v(wl0)=half rise=1 > /dev/null
meas tran t_close when v(wl0)=half fall=1 > /dev/null
meas tran t_sae when v(sae)=half rise=1 > /dev/null
meas tran t_q when v(q)=half rise=1 > /dev/null
meas tran split_sae find split at=t_sae > /dev/null
let found = (fp lt 1e99) & (t_open lt 1e99) & (t_close lt 1e99) & (t_sae lt 1e99) & (t_q lt 1e99)
let found = found & (split_sae lt 1e99) & (t_open lt t_close) & (t_close lt t_sae) & (t_sae lt t_q)
if found
  let value = fp*1e3
  echo "read1 fingerprint_mv = $&value"
  let value = split_sae*1e3
  echo "read1 split_mv = $&value"
  let value = (t_close - t_open)*1e9
  echo "read1 window_ns = $&value"
  let value = t_sae*1e9
  echo "read1 sae_ns = $&value"
  let value = t_q*1e9
  echo "read1 access_ns = $&value"
  let value = (t_q - t_sae)*1e9
  echo "read1 sae_to_q_ns = $&value"
else
  echo "model_check: a measurement of the transistor read failed"
end
rusage
.endc
.end
