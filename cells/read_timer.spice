* read timer

* A replica bitline was chosen over a delay chain. With the chain tuned to the same
* split at tt on the 1.5 um pass gate, read_timing without mismatch gave 133 to 308 mV over the five corners
* (a ratio of 2.3) against 155 to 249 mV (1.6) for this replica, because the chain
* follows the logic and not the long pass gate.

* replica cell: the bitcell's pass gate and pull-down, with the 0 node held by a pull-down that is always on
.subckt read_timer_cell rbl dwl vdd vss
xpass rbl dwl node vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bitcell pass gate
xdown node vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bitcell pull-down
.ends read_timer_cell

* The stop gates the decoder's enable line itself (wl_en_n, active low, to the 16 row
* nors), and the nand that makes it is also the trip point on the replica bitline, so
* the stop path is that nand, the row nor, the row buffer and the driver.
.subckt read_timer wl_en wde wl_en_n rbl dwl vdd vss

* enable inverter
xinvn wl_en_b wl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one nor input
xinvp wl_en_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, pmos twice as wide for equal edges

* dummy row
* wde holds the dummy word line low in a write, so the replica never stops the clocked word line.
xnorp1 nor_x wde vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the row nor
xnorp2 select wl_en_b nor_x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the row nor
xnorn1 select wde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the row nor
xnorn2 select wl_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the row nor
xbufp dwl_n select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the row buffer scaled to the dummy driver, at the minimum
xbufn dwl_n select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the row buffer scaled to the dummy driver, at the minimum
xdrvp dwl dwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the row driver, for two cells on a short line
xdrvn dwl dwl_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the row driver, for two cells on a short line

* replica bitline, two cells on the dummy word line and two loads
xpre rbl select vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the line in the 6 ns between reads
xcell0 rbl dwl vdd vss read_timer_cell
xcell1 rbl dwl vdd vss read_timer_cell
xload2 rbl vss vdd vss read_timer_cell
xload3 rbl vss vdd vss read_timer_cell

* stop nand
* The replica bitline keeps falling after the stop, because the dummy word line follows
* wl_en and not the gated enable, so the stop holds until wl_en falls.
xstopp1 wl_en_n wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the enable at the frame edge, where nothing waits on it
xstopp2 wl_en_n rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos, so the replica line falls some way before the stop and the window is not all logic delay
xstopn1 wl_en_n wl_en stop_x vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the enable line low at the start of a read
xstopn2 stop_x rbl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos, which sets the trip point
.ends read_timer
