* 6T bitcell
.subckt bitcell bl blb wl vdd vss
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the 0 node low against the pass gate in a read
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the 0 node low against the pass gate in a read
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the long pass gate can still write at fs_hot
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the long pass gate can still write at fs_hot
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 52 uA of read current at tt, which the replica stops within about 230 mV of swing
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 52 uA of read current at tt, which the replica stops within about 230 mV of swing
.ends bitcell
