* bitline precharge and equalizer
.subckt precharge bl blb pre_n vdd
xpull_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores 40 fF to a few mV in 2 ns at ss_cold
xpull_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores 40 fF to a few mV in 2 ns at ss_cold
xequalize bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the write swing before the pull-ups finish
.ends precharge
