* bitline precharge and equalizer
.subckt precharge bl blb pre_n vdd
xpull_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores a half-selected bitline from 0 V to a few mV in the 2 ns before auto-zero at ss_cold; the written column also gets the write recovery pulse
xpull_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores a half-selected bitline from 0 V to a few mV in the 2 ns before auto-zero at ss_cold; the written column also gets the write recovery pulse
xequalize bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lends the held line's pull-up to the low one
.ends precharge
