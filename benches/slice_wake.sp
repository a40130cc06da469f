slice_wake: one sense slice wakes from sleep and reads a 25 mV split in the first accepted frame
.include cells/sense_slice.spice
.include benches/slice_columns.spice

* height of the short read pulse on the word line, set by the split search
.param peak=1.0
.param edge=0.1n hold=0.2n

* bias_en rises 1.4 ns after the wake edge at 1 ns, and the first request is
* sampled six frames later, as the sequencer's wake count sets it
.param wake=1n
.param s=49n
.param late=1.4n
.csparam half={vdd/2}
.csparam top={vdd}

vslice vdd_slice 0 {vdd}
vcell vdd_cell 0 {vdd}
vbench vdd_bench 0 {vdd}

* phases: asleep with precharge on and auto-zero closed, then one read of column 0
vbias_en bias_en_src 0 pwl(0 0 {wake+late} 0 {wake+late+edge} {vdd})
rbias_en bias_en_src bias_en 1k
vpre pre_src 0 pwl(0 0 {s+late+0.1n} 0 {s+late+0.1n+edge} {vdd} {s+late+4.1n} {vdd} {s+late+4.1n+edge} 0)
rpre pre_src pre_n 1k
vaz az_src 0 pwl(0 0 {s+late} 0 {s+late+edge} {vdd} {s+late+6n} {vdd} {s+late+6n+edge} 0)
raz az_src az_n 1k
vsae sae_src 0 pwl(0 0 {s+late+2.1n} 0 {s+late+2.1n+edge} {vdd} {s+late+4n} {vdd} {s+late+4n+edge} 0)
rsae sae_src sae 1k
riso iso 0 1k
rwde wde 0 1k
rwdata wdata 0 1k
* column 0, through the mux pmos alone as in every read
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rseln0 sel_n0 0 1k
rseln1 sel_n1 vdd_bench 1k
rseln2 sel_n2 vdd_bench 1k
rseln3 sel_n3 vdd_bench 1k

* word line of the tested row: a short pulse that ends before sense enable
vwl wl_src 0 pwl(0 0 {s+late+2n-2*edge-hold} 0 {s+late+2n-edge-hold} {peak} {s+late+2n-edge} {peak} {s+late+2n} 0)
rwl wl_src wl_test 200
cwl wl_test 0 20f
vwloff wl_off 0 0

* bitline wire
cbl0 bl0 0 8f
cblb0 blb0 0 8f
cbl1 bl1 0 8f
cblb1 blb1 0 8f
cbl2 bl2 0 8f
cblb2 blb2 0 8f
cbl3 bl3 0 8f
cblb3 blb3 0 8f

* slice, its bias, and the next stage on q
xbias bias_en vbias vdd_slice 0 bias
cvbias vbias 0 20f
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata wde iso az_n sae vbias q vdd_slice vdd_slice 0 sense_slice
cq q 0 15f
xqp qn q vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the tested cell holds a 1, the output holds a 0, and the bias starts off
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(vbias)=0
.ic v(xdut.xsa.q_int)=0 v(xdut.xsa.q_b)={vdd}

.control
set num_threads=1
save v(bl0) v(blb0) v(sae) v(q)
let target = 24e-3
let level = 1.0
let level_old = 0
let split_old = 0
let done = 0
let pass = 0
while pass lt 8
  alterparam peak = $&level
  reset
  tran 50p 58n
  meas tran t_sae when v(sae)=$&half rise=1
  let diff = v(bl0) - v(blb0)
  meas tran split find diff at=t_sae
  if abs(split - target) lt 0.8e-3
    let done = 1
    break
  end
  let root = sqrt(abs(split))
  if pass = 0
    let next = level + 0.15
  else
    let slope = (root - sqrt(abs(split_old))) / (level - level_old + 1e-9)
    if slope gt 1e-3
      let next = level + (sqrt(target) - root) / slope
    else
      let next = level + 0.15
    end
  end
  if next gt level + 0.3
    let next = level + 0.3
  end
  if next lt level - 0.3
    let next = level - 0.3
  end
  if next gt top
    let next = top
  end
  if next lt 0.3
    let next = 0.3
  end
  let level_old = level
  let split_old = split
  let level = next
  let pass = pass + 1
end

if done = 1
  * q must still hold its 0 just before sense enable (52.5 ns) and show the 1 before the frame ends
  let q_before = -1
  let q_read = -1
  meas tran q_before find v(q) at=52.4n
  meas tran q_read find v(q) at=56.8n
  if q_before = -1 | q_read = -1
    echo "q was not measured"
  else
    let wake_errors = (q_before gt half) + (q_read lt half)
    let wake_split_mv = split * 1e3
    print wake_errors wake_split_mv
  end
end
rusage
.endc
.end
