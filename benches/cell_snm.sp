read static noise margin of the bitcell, butterfly in the read condition
* Each storage node is forced in turn through a 1 milliohm resistor while the other
* hangs on 1e15 ohm, so one instance gives both inverter curves with one mismatch draw.

xdut bl blb wl vdd 0 bitcell

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

rforce_q xdut.q force_q 1e-3
rforce_qb xdut.qb force_qb 1e15
vforce_q force_q 0 0
vforce_qb force_qb 0 0

.control
set num_threads=1
op
let vmax = v(vdd)
let vstep = vmax / 400
set vmax = $&vmax
set vstep = $&vstep

* qb against forced q
dc vforce_q 0 $vmax $vstep

* q against forced qb
alter rforce_q 1e15
alter rforce_qb 1e-3
dc vforce_qb 0 $vmax $vstep

wrdata butterfly.txt dc1.v(xdut.qb) dc2.v(xdut.q)
rusage
.endc
.end
