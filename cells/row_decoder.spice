* row decoder with word-line drivers

* address inverter
.subckt row_decoder_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two nand inputs
.ends row_decoder_inverter

* predecoder nand, active low
.subckt row_decoder_nand2 a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four nor inputs
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four nor inputs
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the inverter
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the inverter
.ends row_decoder_nand2

* row nor and word-line driver
* enable_n sits next to the output in the pmos stack because it switches last.
.subckt row_decoder_row low_n high_n enable_n wl vdd vss
xplow stack1 low_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, sized to the smaller buffer
xphigh stack2 high_n stack1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, sized to the smaller buffer
xpenable select enable_n stack2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, sized to the smaller buffer
xnlow select low_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in parallel
xnhigh select high_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in parallel
xnenable select enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in parallel
xpbuffer wl_n select vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of four into the driver
xnbuffer wl_n select vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fanout of four into the driver
xpdriver wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 32 pass gates of l 1.0 and 20 fF of wire; l 0.2 because 15 idle rows leak through it at ff_hot
xndriver wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pmos, for a fast word-line fall that ends the read
.ends row_decoder_row

.subckt row_decoder a0 a1 a2 a3 wl_en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* input inverters
xinvert_a0 a0 a0_n vdd vss row_decoder_inverter
xinvert_a1 a1 a1_n vdd vss row_decoder_inverter
xinvert_a2 a2 a2_n vdd vss row_decoder_inverter
xinvert_a3 a3 a3_n vdd vss row_decoder_inverter

* predecoders
xpredecode_low0 a0_n a1_n low0_n vdd vss row_decoder_nand2
xpredecode_low1 a0 a1_n low1_n vdd vss row_decoder_nand2
xpredecode_low2 a0_n a1 low2_n vdd vss row_decoder_nand2
xpredecode_low3 a0 a1 low3_n vdd vss row_decoder_nand2
xpredecode_high0 a2_n a3_n high0_n vdd vss row_decoder_nand2
xpredecode_high1 a2 a3_n high1_n vdd vss row_decoder_nand2
xpredecode_high2 a2_n a3 high2_n vdd vss row_decoder_nand2
xpredecode_high3 a2 a3 high3_n vdd vss row_decoder_nand2

* rows
xrow0 low0_n high0_n wl_en_n wl0 vdd vss row_decoder_row
xrow1 low1_n high0_n wl_en_n wl1 vdd vss row_decoder_row
xrow2 low2_n high0_n wl_en_n wl2 vdd vss row_decoder_row
xrow3 low3_n high0_n wl_en_n wl3 vdd vss row_decoder_row
xrow4 low0_n high1_n wl_en_n wl4 vdd vss row_decoder_row
xrow5 low1_n high1_n wl_en_n wl5 vdd vss row_decoder_row
xrow6 low2_n high1_n wl_en_n wl6 vdd vss row_decoder_row
xrow7 low3_n high1_n wl_en_n wl7 vdd vss row_decoder_row
xrow8 low0_n high2_n wl_en_n wl8 vdd vss row_decoder_row
xrow9 low1_n high2_n wl_en_n wl9 vdd vss row_decoder_row
xrow10 low2_n high2_n wl_en_n wl10 vdd vss row_decoder_row
xrow11 low3_n high2_n wl_en_n wl11 vdd vss row_decoder_row
xrow12 low0_n high3_n wl_en_n wl12 vdd vss row_decoder_row
xrow13 low1_n high3_n wl_en_n wl13 vdd vss row_decoder_row
xrow14 low2_n high3_n wl_en_n wl14 vdd vss row_decoder_row
xrow15 low3_n high3_n wl_en_n wl15 vdd vss row_decoder_row
.ends row_decoder
