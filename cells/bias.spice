* tail bias reference
.subckt bias bias_en vbias vdd vss
xinvn en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter; it drives two small gates
xinvp en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xsw rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 10 mv
xref rtop vbias vss sky130_fd_pr__res_high_po_0p35 l=245 $ same resistor as the preamp loads; this length sets a 17 ua tail at tt
xdiode vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger of each four-finger tail
xoff vbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it only holds vbias at ground in sleep
.ends bias
