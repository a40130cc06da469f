slice_read: one sense slice on 16-cell columns reads a 25 mV split after a write of the same value
.include cells/sense_slice.spice
.include benches/slice_columns.spice

* height of the short read pulse on the word line, set by the split search
.param peak1=0.95 peak0=0.95
.param edge=0.1n hold=0.2n
.csparam edge={edge}
.csparam hold={hold}

* frames: write 1 to column 0, read it, write 0 to column 1, read it
.param s1=9n s2=17n s3=25n s4=33n
.param late=1.4n
.csparam s1={s1}
.csparam s2={s2}
.csparam s3={s3}
.csparam s4={s4}
.csparam late={late}
.csparam half={vdd/2}
.csparam top={vdd}

* amplifier pin, precharge pin and bias on sources of their own, so that each energy is read apart
vamp vdd_amp 0 {vdd}
vprecharge vdd_pre 0 {vdd}
vreference vdd_ref 0 {vdd}
vcell vdd_cell 0 {vdd}
vbench vdd_bench 0 {vdd}

* phases as the sequencer leaves them, through its output resistance
vpre pre_src 0 pwl(0 0 {s1+late+0.1n} 0 {s1+late+0.1n+edge} {vdd} {s1+late+4.1n} {vdd} {s1+late+4.1n+edge} 0
+ {s2+late+0.1n} 0 {s2+late+0.1n+edge} {vdd} {s2+late+4.1n} {vdd} {s2+late+4.1n+edge} 0
+ {s3+late+0.1n} 0 {s3+late+0.1n+edge} {vdd} {s3+late+4.1n} {vdd} {s3+late+4.1n+edge} 0
+ {s4+late+0.1n} 0 {s4+late+0.1n+edge} {vdd} {s4+late+4.1n} {vdd} {s4+late+4.1n+edge} 0)
rpre pre_src pre_n 1k
vaz az_src 0 pwl(0 0 {s2+late} 0 {s2+late+edge} {vdd} {s2+late+6n} {vdd} {s2+late+6n+edge} 0
+ {s4+late} 0 {s4+late+edge} {vdd} {s4+late+6n} {vdd} {s4+late+6n+edge} 0)
raz az_src az_n 1k
viso iso_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+6n} {vdd} {s1+late+6n+edge} 0
+ {s3+late} 0 {s3+late+edge} {vdd} {s3+late+6n} {vdd} {s3+late+6n+edge} 0)
riso iso_src iso 1k
vwde wde_src 0 pwl(0 0 {s1+late+0.2n} 0 {s1+late+0.2n+edge} {vdd} {s1+late+4n} {vdd} {s1+late+4n+edge} 0
+ {s3+late+0.2n} 0 {s3+late+0.2n+edge} {vdd} {s3+late+4n} {vdd} {s3+late+4n+edge} 0)
rwde wde_src wde 1k
vwdata wdata_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s3+late} {vdd} {s3+late+edge} 0)
rwdata wdata_src wdata 1k
vsae sae_src 0 pwl(0 0 {s2+late+2.1n} 0 {s2+late+2.1n+edge} {vdd} {s2+late+4n} {vdd} {s2+late+4n+edge} 0
+ {s4+late+2.1n} 0 {s4+late+2.1n+edge} {vdd} {s4+late+4n} {vdd} {s4+late+4n+edge} 0)
rsae sae_src sae 1k

* column select: column 3 while idle, then 0, then 1
* The phase drivers raise an nmos select only while iso is high, so the reads pass through the
* mux pmos alone.
vsel0 sel0_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd} {s1+late+6n} {vdd} {s1+late+6n+edge} 0)
vsel1 sel1_src 0 pwl(0 0 {s3+late} 0 {s3+late+edge} {vdd} {s3+late+6n} {vdd} {s3+late+6n+edge} 0)
vsel2 sel2_src 0 0
vsel3 sel3_src 0 0
vseln0 seln0_src 0 pwl(0 {vdd} {s1+late} {vdd} {s1+late+edge} 0 {s3+late} 0 {s3+late+edge} {vdd})
vseln1 seln1_src 0 pwl(0 {vdd} {s3+late} {vdd} {s3+late+edge} 0)
vseln2 seln2_src 0 {vdd}
vseln3 seln3_src 0 pwl(0 0 {s1+late} 0 {s1+late+edge} {vdd})
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rseln0 seln0_src sel_n0 1k
rseln1 seln1_src sel_n1 1k
rseln2 seln2_src sel_n2 1k
rseln3 seln3_src sel_n3 1k

* word line of the tested row
* Writes get the normal pulse. A full read pulse would split the bitlines by
* hundreds of mV within one edge, so each read gets a short pulse that ends
* before sense enable and whose height the search sets. The split on the
* bitline is then frozen when the amplifier fires.
vwl wl_src 0 pwl(0 0 {s1+late+0.3n} 0 {s1+late+0.3n+edge} {vdd} {s1+late+2.2n} {vdd} {s1+late+2.2n+edge} 0
+ {s2+late+2n-2*edge-hold} 0 {s2+late+2n-edge-hold} {peak1} {s2+late+2n-edge} {peak1} {s2+late+2n} 0
+ {s3+late+0.3n} 0 {s3+late+0.3n+edge} {vdd} {s3+late+2.2n} {vdd} {s3+late+2.2n+edge} 0
+ {s4+late+2n-2*edge-hold} 0 {s4+late+2n-edge-hold} {peak0} {s4+late+2n-edge} {peak0} {s4+late+2n} 0)
rwl wl_src wl_test 200
cwl wl_test 0 20f
vwloff wl_off 0 0
rbias_en bias_en vdd_bench 1k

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
xbias bias_en vbias vdd_ref 0 bias
cvbias vbias 0 20f
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wdata wde iso az_n sae vbias q vdd_amp vdd_pre 0 sense_slice
cq q 0 15f
xqp qn q vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the tested cells start opposite to what is written into them, and q starts at 0, so that
* both reads move q as every read of the macro's march does
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd} v(xc1_0.q)={vdd} v(xc1_0.qb)=0
.ic v(xdut.xsa.q_int)=0 v(xdut.xsa.q_b)={vdd}

.control
set num_threads=1
save v(bl0) v(blb0) v(bl1) v(blb1) v(sae) v(q) v(xdut.xsa.out_p) v(xdut.xsa.out_n) i(vamp) i(vreference)
let target = 24e-3
let peak = vector(2)
let split = vector(2)
let peak_old = vector(2)
let split_old = vector(2)
let peak[0] = 0.95
let peak[1] = 0.95

* word line of the tested row, as the pwl above, for the pulse heights set below
let wl = vector(34)
let wl[0] = 0
let wl[1] = 0
let wl[2] = s1 + late + 0.3n
let wl[3] = 0
let wl[4] = s1 + late + 0.3n + edge
let wl[5] = top
let wl[6] = s1 + late + 2.2n
let wl[7] = top
let wl[8] = s1 + late + 2.2n + edge
let wl[9] = 0
let wl[10] = s2 + late + 2n - 2 * edge - hold
let wl[11] = 0
let wl[12] = s2 + late + 2n - edge - hold
let wl[14] = s2 + late + 2n - edge
let wl[16] = s2 + late + 2n
let wl[17] = 0
let wl[18] = s3 + late + 0.3n
let wl[19] = 0
let wl[20] = s3 + late + 0.3n + edge
let wl[21] = top
let wl[22] = s3 + late + 2.2n
let wl[23] = top
let wl[24] = s3 + late + 2.2n + edge
let wl[25] = 0
let wl[26] = s4 + late + 2n - 2 * edge - hold
let wl[27] = 0
let wl[28] = s4 + late + 2n - edge - hold
let wl[30] = s4 + late + 2n - edge
let wl[32] = s4 + late + 2n
let wl[33] = 0

let done = 0
let pass = 0
while pass lt 8
  * the source is altered in place, without a reset, so the die and the
  * expanded netlist are kept from pass to pass
  let wl[13] = peak[0]
  let wl[15] = peak[0]
  let wl[29] = peak[1]
  let wl[31] = peak[1]
  alter @vwl[pwl] = [ $&wl ]
  tran 50p 42n
  meas tran t_sae1 when v(sae)=$&half rise=1
  meas tran t_sae0 when v(sae)=$&half rise=2
  let diff1 = v(bl0) - v(blb0)
  let diff0 = v(blb1) - v(bl1)
  meas tran split1 find diff1 at=t_sae1
  meas tran split0 find diff0 at=t_sae0
  let split[0] = split1
  let split[1] = split0

  * first step from a slope of sqrt(split) against pulse height: 0.38 per volt
  * at 27 C, 0.45 to 0.48 at -40 C and 0.30 to 0.32 at 125 C in the CI run of
  * 0a5b7fc, so a second pass lands within the tolerance at most corners
  if pass = 0
    let celsius = @rwl[temp]
    if celsius lt 27
      let first_slope = 0.38 + (27 - celsius) * 1.27e-3
    else
      let first_slope = 0.38 - (celsius - 27) * 0.72e-3
    end
  end
  if abs(split[0] - target) lt 0.8e-3 & abs(split[1] - target) lt 0.8e-3
    let done = 1
    break
  end
  let next = vector(2)
  let index = 0
  while index lt 2
    let root = sqrt(abs(split[index]))
    if pass = 0
      let next[index] = peak[index] + (sqrt(target) - root) / first_slope
    else
      let slope = (root - sqrt(abs(split_old[index]))) / (peak[index] - peak_old[index] + 1e-9)
      if slope gt 1e-3
        let next[index] = peak[index] + (sqrt(target) - root) / slope
      else
        let next[index] = peak[index] + 0.15
      end
    end
    if next[index] gt peak[index] + 0.3
      let next[index] = peak[index] + 0.3
    end
    if next[index] lt peak[index] - 0.3
      let next[index] = peak[index] - 0.3
    end
    if next[index] gt top
      let next[index] = top
    end
    if next[index] lt 0.3
      let next[index] = 0.3
    end
    let index = index + 1
  end
  let peak_old = peak
  let split_old = split
  let peak = next
  let pass = pass + 1
end

if done = 1
  meas tran q1 find v(q) at=24.8n
  meas tran q0 find v(q) at=40.8n
  let read_errors = (q1 lt half) + (q0 gt half)
  let split_mv = (split[0] + split[1] + abs(split[0] - split[1])) / 2 * 1e3
  let peak_mv = (peak[0] + peak[1] + abs(peak[0] - peak[1])) / 2 * 1e3
  print read_errors split_mv peak_mv

  * preamplifier outputs against the supply, over both read frames
  let out_high = max(v(xdut.xsa.out_p), v(xdut.xsa.out_n))
  let high1 = -1
  let high0 = -1
  meas tran high1 max out_high from=17n to=25n
  meas tran high0 max out_high from=33n to=41n

  * energy of each read frame, from the amplifier pin and from the bias
  let amp_current = -i(vamp)
  let ref_current = -i(vreference)
  let amp1 = -1
  let amp0 = -1
  let ref1 = -1
  let ref0 = -1
  meas tran amp1 integ amp_current from=17n to=25n
  meas tran amp0 integ amp_current from=33n to=41n
  meas tran ref1 integ ref_current from=17n to=25n
  meas tran ref0 integ ref_current from=33n to=41n

  if high1 gt half & high0 gt half & amp1 gt 0 & amp0 gt 0 & ref1 gt 0 & ref0 gt 0
    let preamp_peak_v = max(high1, high0)
    let preamp_overshoot_v = max(preamp_peak_v - 2 * half, 0)
    let amp_energy_fj = (amp1 + amp0) * half * 1e15
    let bias_energy_fj = (ref1 + ref0) * half * 1e15
    print preamp_overshoot_v preamp_peak_v amp_energy_fj bias_energy_fj
  end
end
rusage
.endc
.end
