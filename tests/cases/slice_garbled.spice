* typed for the test: a slice with neither an amplifier instance nor its extracted inputs
.subckt sense_slice bl0 blb0 q vdd vss
X0 bl0 blb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
