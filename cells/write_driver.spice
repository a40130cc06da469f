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
.ends write_driver
