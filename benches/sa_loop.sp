sense amplifier preamplifier in its auto-zero loop: settling, loop gain and noise
.param az0=1 be0=1 vgf=1.8 rf=1e12 rrep=1e12 vrg=1.8 run=0 vbp=1.2 vbn=1.2
.param rft=1e12
.param icp={vdd-0.44} icn={vdd-0.46} ico={vdd} icg={vdd} ict=0
.options sparse

* supply and bias
vdd vdd 0 {vdd}
xbias bias_en vbias vdd 0 bias
vbe bias_en_s 0 pwl(0 {be0*vdd} 0.5n {be0*vdd} 0.58n {vdd})
rbe bias_en_s bias_en 1k
cvbias vbias 0 70f

* amplifier, its plates and its next stage
xdut dl dlb iso az_n sae vbias q vdd 0 sense_amp
cplate_p xdut.plate_p 0 3f
cplate_n xdut.plate_n 0 3f
cq q 0 20f

* precharged columns; vsig is the noise input on dl
xpre bl blb pre_n vdd precharge
vpre pre_n 0 0
cbl bl 0 40f
cblb blb 0 40f
rmux bl dl_col 2.5k
rmuxb blb dlb 2.5k
vsig dl_col dl dc 0 ac 1
cdl dl 0 30f
cdlb dlb 0 30f

* phases: auto-zero closes at 0.5 ns, iso and sae stay low
vaz az_s 0 pwl(0 {az0*vdd} 0.5n {az0*vdd} 0.58n 0)
raz az_s az_n 1k
viso iso_s 0 0
riso iso_s iso 1k
vsae sae_s 0 0
rsae sae_s sae 1k

* gate force for the ac and noise runs, open in the transient
rforce xdut.gate_az gforce {rf}
vforce gforce 0 {vgf}

* the enable keeper holds either state while auto-zero is open, so the open-loop run holds it on
rforce_tail xdut.sa_en tforce {rft}
vforce_tail tforce 0 {vdd}

* loop break: the cell's own switches are held open and a copy of each, at the
* gate level that auto-zero leaves, closes the loop through the injection sources.
* the copies must have the size of the cell's switches.
vrepg rep_g 0 {vrg}
rrp_o xdut.out_n rp_o {rrep}
xrep_p rp_o rep_g rp_x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vtp rp_x rp_y dc 0 ac {1-run}
itp 0 rp_x dc 0 ac {run}
rrp_i rp_y xdut.in_p {rrep}
rrn_o xdut.out_p rn_o {rrep}
xrep_n rn_o rep_g rn_x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vtn rn_x rn_y dc 0 ac {run-1}
itn 0 rn_x dc 0 ac {-run}
rrn_i rn_y xdut.in_n {rrep}

* input bias for the open-loop noise run, noiseless and far below the band
rbias_p xdut.in_p bias_p 1e9 noisy=0
vbias_p bias_p 0 {vbp}
rbias_n xdut.in_n bias_n 1e9 noisy=0
vbias_n bias_n 0 {vbn}

* poly resistor noise check
xrtest rtest 0 0 sky130_fd_pr__res_high_po_0p35 l=29
itest 0 rtest dc 1u ac 0

* state at the end of a read: tail off, outputs high, inputs kicked 20 mV apart
.ic v(xdut.sa_en)={ict} v(xdut.sa_hold)={vdd-ict} v(xdut.out_p)={ico} v(xdut.out_n)={ico}
.ic v(xdut.in_p)={icp} v(xdut.in_n)={icn} v(xdut.gate_az)={icg}
.ic v(xdut.s_a)={vdd} v(xdut.s_b)={vdd} v(xdut.q_int)=0 v(xdut.q_b)={vdd}

.control
set num_threads=1
set fails = 0

* settling after the auto-zero switches close: the stored difference to 1% of its step
tran 20p 8n
let supplyv = v(vdd)[0]
set supply = "$&supplyv"
let diff = v(xdut.in_p) - v(xdut.in_n)
let d0 = 1e99
let dfin = 1e99
let taz = 1e99
let vgate_on = 1e99
let td = 1e99
meas tran d0 find diff at=0.4n > /dev/null
meas tran dfin find diff at=7.9n > /dev/null
meas tran taz when v(az_n)=$supply/2 fall=1 > /dev/null
meas tran vgate_on find v(xdut.gate_az) at=7.9n > /dev/null
let derr = abs(diff - dfin)
let dtol = 0.01*abs(d0 - dfin)
set dtol = "$&dtol"
meas tran td when derr=$dtol fall=last > /dev/null
if d0 = 1e99 | dfin = 1e99 | taz = 1e99 | vgate_on = 1e99 | td = 1e99
  set fails = 1
end
let settle = td - taz
set settle = "$&settle"
set vgate_on = "$&vgate_on"

* loop gain by double injection at the copied switches; the switch gates are forced open, so the
* enable that they set is forced on
alterparam az0 = 0
alterparam rf = 1
alterparam rft = 1
alterparam vgf = $supply
alterparam rrep = 1
alterparam vrg = $vgate_on
alterparam run = 0
reset
ac dec 40 1e5 1e11
let a1 = (i(vtp) - i(vtn))/2
let d1 = (v(rp_x) - v(rn_x))/2
alterparam run = 1
reset
ac dec 40 1e5 1e11
let a2 = (i(vtp) - i(vtn))/2
let d2 = (v(rp_x) - v(rn_x))/2
let t = -1/(1 - 1/(2*(ac1.a1*d2 - ac1.d1*a2) + ac1.d1 + a2))
let tmag = mag(t)
let tphase = cph(t)*180/pi
let fcross = 1e99
let phcross = 1e99
meas ac fcross when tmag=1 fall=1 > /dev/null
meas ac phcross find tphase at=fcross > /dev/null
if fcross = 1e99 | phcross = 1e99
  set fails = 1
end
let pm = 180 + phcross
set pm = "$&pm"

* sampled noise: loop closed through the cell's own switches, 1 MHz to 100 GHz
alterparam rrep = 1e12
alterparam rft = 1e12
alterparam vgf = $vgate_on
reset
op
let vbpv = v(xdut.in_p)
let vbnv = v(xdut.in_n)
set vbp = "$&vbpv"
set vbn = "$&vbnv"
noise v(xdut.in_p, xdut.in_n) vsig dec 20 1e6 1e11
let nsampled = onoise_total
set nsampled = "$&nsampled"

* amplifying noise: auto-zero open, input-referred to the data lines, 1 MHz to 1/(2 x 1.6 ns)
alterparam az0 = 1
alterparam rft = 1
alterparam vgf = $supply
alterparam vbp = $vbp
alterparam vbn = $vbn
reset
noise v(xdut.out_p, xdut.out_n) vsig dec 20 1e6 312.5e6
let namp = inoise_total
set namp = "$&namp"
ac lin 1 1e8 1e8
let coupling = mag(v(xdut.in_p) - v(xdut.in_n))/mag(v(dl) - v(dlb))
set coupling = "$&coupling"

alterparam rft = 1e12

* the kit poly resistor must make thermal noise
op
let rtestv = v(rtest)/1u
set rtest = "$&rtestv"
noise v(rtest) itest dec 1 1e6 1e7
let density = onoise_total/sqrt(9e6)
let low = 0.5*sqrt(4*1.380649e-23*233*$rtest)
let high = 2*sqrt(4*1.380649e-23*398*$rtest)
if density < low
  set fails = 1
end
if density > high
  set fails = 1
end

* wake: bias off and auto-zero closed, then bias_en rises at 0.5 ns; vbias to 1% and the
* input common mode to 1% of its level
alterparam be0 = 0
alterparam az0 = 0
alterparam rf = 1e12
alterparam vgf = $supply
alterparam rrep = 1e12
reset
op
let sleep_in = v(xdut.in_p)
let sleep_out = v(xdut.out_p)
let sleep_gate = v(xdut.gate_az)
set sleep_in = "$&sleep_in"
set sleep_out = "$&sleep_out"
set sleep_gate = "$&sleep_gate"
alterparam icp = $sleep_in
alterparam icn = $sleep_in
alterparam ico = $sleep_out
alterparam icg = $sleep_gate
alterparam ict = $supply
reset
tran 50p 60n
let cmw = (v(xdut.in_p) + v(xdut.in_n))/2
let ten = 1e99
let vbfin = 1e99
let cmfin = 1e99
let tvb = 1e99
let tcm = 1e99
meas tran ten when v(bias_en)=$supply/2 rise=1 > /dev/null
meas tran vbfin find v(vbias) at=59.9n > /dev/null
meas tran cmfin find cmw at=59.9n > /dev/null
let vberr = abs(v(vbias) - vbfin)
let cmerr = abs(cmw - cmfin)
let vbtol = 0.01*vbfin
let cmtol = 0.01*cmfin
set vbtol = "$&vbtol"
set cmtol = "$&cmtol"
meas tran tvb when vberr=$vbtol fall=last > /dev/null
meas tran tcm when cmerr=$cmtol fall=last > /dev/null
if ten = 1e99 | vbfin = 1e99 | cmfin = 1e99 | tvb = 1e99 | tcm = 1e99
  set fails = 1
end
let wake = tvb - ten
set twake_bias = "$&tvb"
set twake_cm = "$&tcm"
if tcm > tvb
  let wake = tcm - ten
end
set wake = "$&wake"

if $fails = 0
  let noise_uv = sqrt($namp*$namp + ($nsampled/$coupling)*($nsampled/$coupling))*1e6
  let phase_margin_deg = $pm
  let az_settle_ns = $settle*1e9
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "noise_estimate_uv = $&noise_uv"
  echo "az_settle_ns = $&az_settle_ns"
  let wake_ns = $wake*1e9
  echo "wake_ns = $&wake_ns"
else
  echo "a measurement or the poly resistor noise check failed"
end
rusage
.endc
.end
