* sequencer outputs of one read frame, shared by every model_check deck
* The clock edge S is at time zero, and every output reaches half supply 1.4 ns after it (late),
* the clock-to-output that the model takes as its own input. Until then auto-zero is closed on
* precharged bitlines. col = 0 reads column 0 after column 1 was selected, col = 1 the reverse,
* so the select changes in every read as it does between two addresses.
.param late=1.4n edge=0.1n hold=1e15 hold_p=1.2 hold_n=1.2
.param release={late-edge/2}

* every source's dc value is its level at time zero, so that an operating point is the state
* of the first auto-zero
vdd vdd 0 {vdd}
vrow row_src 0 0
vsel0 sel0_src 0 dc {col*vdd} pwl(0 {col*vdd} {release} {col*vdd} {release+edge} {(1-col)*vdd})
vsel1 sel1_src 0 dc {(1-col)*vdd} pwl(0 {(1-col)*vdd} {release} {(1-col)*vdd} {release+edge} {col*vdd})
vwl_en wl_en_src 0 dc 0 pwl(0 0 {release} 0 {release+edge} {vdd} {release+2n} {vdd} {release+2n+edge} 0)
vpre pre_src 0 dc 0 pwl(0 0 {release} 0 {release+edge} {vdd} {release+4n} {vdd} {release+4n+edge} 0)
vaz az_src 0 dc 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vsae sae_src 0 dc 0 pwl(0 0 {release+2n} 0 {release+2n+edge} {vdd} {release+4n} {vdd} {release+4n+edge} 0)
rrow0 row_src row_in0 1k
rrow1 row_src row_in1 1k
rrow2 row_src row_in2 1k
rrow3 row_src row_in3 1k
rsel0 sel0_src sel_in0 1k
rsel1 sel1_src sel_in1 1k
rsel2 sel_in2 0 1k
rsel3 sel_in3 0 1k
rwdata0 wdata_in0 0 1k
rwdata1 wdata_in1 0 1k
rwdata2 wdata_in2 0 1k
rwdata3 wdata_in3 0 1k
rwl_en wl_en_src wl_en_in 1k
rpre pre_src pre_n_in 1k
riso iso_in 0 1k
rwde wde_in 0 1k
raz az_src az_n_in 1k
rsae sae_src sae_in 1k
rbias_en bias_en vdd 1k

* split for the offset search: the replica cell's read current, less its other pass gate's
* word-line coupling, drawn from one bitline of column 1; the search sets the gains
finject_bl bl1 0 vreplica_bl 0
finject_bl_couple bl1 0 vreplica_blb 0
finject_blb blb1 0 vreplica_bl 0
finject_blb_couple blb1 0 vreplica_blb 0

* nominal input of the noise runs, which read output noise only
vnoise noise_ref 0 dc 0 ac 1
rnoise noise_ref 0 1k

* preamplifier inputs held at their auto-zero levels for the noise runs with auto-zero open;
* open otherwise, and noiseless in both
rhold_p xslice.xsa.in_p hold_p_src {hold} noisy=0
vhold_p hold_p_src 0 {hold_p}
rhold_n xslice.xsa.in_n hold_n_src {hold} noisy=0
vhold_n hold_n_src 0 {hold_n}

* amplifier enable held on for the noise run with auto-zero open, where its keeper may settle
* either way; open otherwise
renable xslice.xsa.sa_en enable_src 1e15
venable enable_src 0 {vdd}

* latches and cells start in the states that the deck sets with cell and q0
.ic v(xslice.xsa.s_a)={vdd} v(xslice.xsa.s_b)={vdd} v(xslice.xsa.sa_en)={vdd} v(xslice.xsa.sa_hold)=0
.ic v(xslice.xsa.q_int)={q0*vdd} v(xslice.xsa.q_b)={(1-q0)*vdd}
.ic v(xcell0.q)={cell*vdd} v(xcell0.qb)={(1-cell)*vdd}
.ic v(xcell1.q)={(1-cell)*vdd} v(xcell1.qb)={cell*vdd} v(xcell2.q)={(1-cell)*vdd} v(xcell2.qb)={cell*vdd}
.ic v(xcell3.q)={(1-cell)*vdd} v(xcell3.qb)={cell*vdd} v(xcell4.q)={(1-cell)*vdd} v(xcell4.qb)={cell*vdd}
.ic v(xcell5.q)={(1-cell)*vdd} v(xcell5.qb)={cell*vdd} v(xcell6.q)={(1-cell)*vdd} v(xcell6.qb)={cell*vdd}
.ic v(xcell7.q)={(1-cell)*vdd} v(xcell7.qb)={cell*vdd} v(xcell8.q)={(1-cell)*vdd} v(xcell8.qb)={cell*vdd}
.ic v(xcell9.q)={(1-cell)*vdd} v(xcell9.qb)={cell*vdd} v(xcell10.q)={(1-cell)*vdd} v(xcell10.qb)={cell*vdd}
.ic v(xcell11.q)={(1-cell)*vdd} v(xcell11.qb)={cell*vdd} v(xcell12.q)={(1-cell)*vdd} v(xcell12.qb)={cell*vdd}
.ic v(xcell13.q)={(1-cell)*vdd} v(xcell13.qb)={cell*vdd} v(xcell14.q)={(1-cell)*vdd} v(xcell14.qb)={cell*vdd}
.ic v(xcell15.q)={(1-cell)*vdd} v(xcell15.qb)={cell*vdd}
.ic v(xreplica.q)=0 v(xreplica.qb)={vdd}
.ic v(xmate1.q)=0 v(xmate1.qb)={vdd} v(xmate2.q)=0 v(xmate2.qb)={vdd} v(xmate3.q)=0 v(xmate3.qb)={vdd}
.ic v(xmate4.q)=0 v(xmate4.qb)={vdd} v(xmate5.q)=0 v(xmate5.qb)={vdd} v(xmate6.q)=0 v(xmate6.qb)={vdd}
.ic v(xmate7.q)=0 v(xmate7.qb)={vdd} v(xmate8.q)=0 v(xmate8.qb)={vdd} v(xmate9.q)=0 v(xmate9.qb)={vdd}
.ic v(xmate10.q)=0 v(xmate10.qb)={vdd} v(xmate11.q)=0 v(xmate11.qb)={vdd} v(xmate12.q)=0 v(xmate12.qb)={vdd}
.ic v(xmate13.q)=0 v(xmate13.qb)={vdd} v(xmate14.q)=0 v(xmate14.qb)={vdd}
.nodeset v(xslice.xsa.sa_en)={vdd}
