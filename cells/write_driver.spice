* data-line write driver
.subckt write_driver dl dlb wdata wde vdd vss

* data inverter
xpi wdata_n wdata vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates only
xni wdata_n wdata vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* dl low for a 0
xnd dl wdata_n nd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two pulls 80 ff through the mux and overpowers the cell pull-up
xed nd wde vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable at the ground end keeps data-line coupling off the enable

* dlb low for a 1
xndb dlb wdata ndb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xnd
xedb ndb wde vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xed

* write recovery
* After a write the data lines and the written column sit near 0 v and the small precharge
* alone would not restore them before the caps reconnect, so a pulse from the fall of wde
* pulls both data lines up. wde is low through every read, so the pulse costs reads nothing.
xrinvn wde_b wde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrinvp wde_b wde vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; l 0.2 for leakage at ff_hot
xrd1n wde_d1 wde_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrd1p wde_d1 wde_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrd2n wde_d2 wde_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrd2p wde_d2 wde_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrd3n wde_late wde_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrd3p wde_late wde_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three stages at l 1 set a pulse of 1.0 ns at ff_hot to 1.7 ns at ss_cold
xrna rec_n wde_b rec_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xrnb rec_x wde_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
xrpa rec_n wde_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand; l 0.2 for leakage at ff_hot
xrpb rec_n wde_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand; l 0.2 for leakage at ff_hot
xrup dl rec_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the data line and, through the mux pmos, the written bitline within the pulse at ss_cold
xrupb dlb rec_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xrup
.ends write_driver
