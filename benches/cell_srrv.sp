supply read retention voltage of the bitcell, ramp method
* The cell stores 0 on its bl side. The word line and bl are held at the supply, blb is
* precharged and then floats on its column, and the cell supply falls to 0 in tfall.
.param tfall=100u
.param tstart=40n

xdut bl blb wl vcell 0 bitcell

* rest of the column, word lines low, each storing 0 on blb for the worst leakage
xcolumn1 bl blb 0 vcell 0 bitcell
xcolumn2 bl blb 0 vcell 0 bitcell
xcolumn3 bl blb 0 vcell 0 bitcell
xcolumn4 bl blb 0 vcell 0 bitcell
xcolumn5 bl blb 0 vcell 0 bitcell
xcolumn6 bl blb 0 vcell 0 bitcell
xcolumn7 bl blb 0 vcell 0 bitcell
xcolumn8 bl blb 0 vcell 0 bitcell
xcolumn9 bl blb 0 vcell 0 bitcell
xcolumn10 bl blb 0 vcell 0 bitcell
xcolumn11 bl blb 0 vcell 0 bitcell
xcolumn12 bl blb 0 vcell 0 bitcell
xcolumn13 bl blb 0 vcell 0 bitcell
xcolumn14 bl blb 0 vcell 0 bitcell
xcolumn15 bl blb 0 vcell 0 bitcell
xprecharge bl blb pre_n vdd precharge

* wire and column mux, estimated
cwire_bl bl 0 20f
cwire_blb blb 0 20f

* supplies and drives
vdd vdd 0 {vdd}
vhold hold 0 {vdd}
rhold hold bl 100
rwl vdd wl 100
vcell_src cell_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart + tfall} 0 {tstart + 1.05 * tfall} 0)
rcell cell_src vcell 10
vpre pre_src 0 pwl(0 0 10n 0 11n {vdd})
rpre pre_src pre_n 1k

.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(blb)={vdd}
+ v(xcolumn1.qb)=0 v(xcolumn2.qb)=0 v(xcolumn3.qb)=0 v(xcolumn4.qb)=0 v(xcolumn5.qb)=0
+ v(xcolumn6.qb)=0 v(xcolumn7.qb)=0 v(xcolumn8.qb)=0 v(xcolumn9.qb)=0 v(xcolumn10.qb)=0
+ v(xcolumn11.qb)=0 v(xcolumn12.qb)=0 v(xcolumn13.qb)=0 v(xcolumn14.qb)=0 v(xcolumn15.qb)=0

.control
set num_threads=1

* slow ramp, 1 mV of supply per step at most
tran 50n 105u 0 50n
let ibl = (v(hold) - v(bl)) / 100
wrdata srrv_slow.txt v(vcell) ibl v(xdut.q) v(xdut.qb)

* fast ramp
alterparam tfall=1u
reset
tran 0.5n 1.1u 0 0.5n
let ibl = (v(hold) - v(bl)) / 100
wrdata srrv_fast.txt v(vcell) ibl v(xdut.q) v(xdut.qb)
rusage
.endc
.end
