* offset-compensated sense amplifier
.subckt sense_amp dl dlb iso az_n sae vbias q vdd vss

* isolation and plate holders
xisop dl iso plate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop against the read current
xison dlb iso plate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop against the read current
xholdp plate_p iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xholdn plate_n iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xeq plate_p gate_az plate_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lets the caps trade their charge, so auto-zero need not wait for the columns
xisoinvn iso_b iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter; it drives two 0.42 um holders
xisoinvp iso_b iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges

* coupling caps
xcp in_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 40 ff storage
xcn in_n plate_n sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 40 ff storage

* preamplifier
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gm per current, so a 22 ua tail keeps the gain
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gm per current, so a 22 ua tail keeps the gain
xrln vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=41 $ ratio to the bias reference sets the auto-zero point
xrlp vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=41 $ ratio to the bias reference sets the auto-zero point
* the tail is four fingers of the reference diode, so that its ratio holds at every corner. the
* switch sits above them, so that vbias sees no source step when it turns on.
xtail1 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xfoot tail sa_en sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common to both sides, so it adds no offset

* auto-zero switches
xazp out_n gate_az in_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest that settles the loop in one period with its gate at 0 v
xazn out_p gate_az in_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest that settles the loop in one period with its gate at 0 v

* strongarm latch
xsa1 sx_a out_p sa_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its offset is the largest term left after auto-zero
xsa2 sx_b out_n sa_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its offset is the largest term left after auto-zero
xsat sa_t sae sa_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on sense enable
xsn1 s_a s_b sx_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair at half the input width, a small load on the inputs
xsn2 s_b s_a sx_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair at half the input width, a small load on the inputs
xsp1 s_a s_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as the cross-coupled nmos
xsp2 s_b s_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as the cross-coupled nmos
xsr1 s_a sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small reset; it has a whole period to restore its node
xsr2 s_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small reset; it has a whole period to restore its node
xsr3 sx_a sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small reset; it has a whole period to restore its node
xsr4 sx_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small reset; it has a whole period to restore its node

* decision buffers, identical so the latches below load both sides alike
xda_n dec_a s_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on the strongarm output
xda_p dec_a s_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xdb_n dec_b s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on the strongarm output
xdb_p dec_b s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges

* output latch and driver
* a nand set-reset latch on the active-low decisions, each from a second identical buffer
xna_n dec_an dec_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, the same on both sides
xna_p dec_an dec_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xnb_n dec_bn dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, the same on both sides
xnb_p dec_bn dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xla1 q_int dec_an la_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter width
xla2 la_x q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter width
xla3 q_int dec_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pmos at the inverter pmos width
xla4 q_int q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pmos at the inverter pmos width
xlb1 q_b dec_bn lb_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter width
xlb2 lb_x q_int vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter width
xlb3 q_b dec_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pmos at the inverter pmos width
xlb4 q_b q_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pmos at the inverter pmos width
xqn q q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff in about 50 ps
xqp q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff in about 50 ps

* tail-off latch: a decision turns the tail off, auto-zero turns it on
xta1 tail_en dec_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; parallel pull-downs of the nor
xta2 tail_en dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; parallel pull-downs of the nor
xta3 tail_en tail_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; parallel pull-downs of the nor
xta4 ta_x1 tail_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three series pmos at three times the minimum width
xta5 ta_x2 dec_b ta_x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three series pmos at three times the minimum width
xta6 tail_en dec_a ta_x2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three series pmos at three times the minimum width
xtb1 tail_off tail_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; parallel pull-downs of the nor
xtb2 tail_off az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; parallel pull-downs of the nor
xtb3 tb_x az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two series pmos at twice the minimum width
xtb4 tail_off tail_en tb_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two series pmos at twice the minimum width

* amplifier enable, low from the decision until auto-zero closes
* the strongarm resets on its own decision, once the tail latch holds it, and the preamplifier
* tail turns off with it, while the preamplifier outputs still sit at their operating point.
* resetting on the fall of sense enable instead, with the outputs already pulled up to vdd,
* kicked them about 0.47 v above the supply through the input pair's channel charge.
xenn sa_en tail_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both feet and four resets, about 15 ff
xenp sa_en tail_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both feet and four resets, about 15 ff
xsaf sa_f sa_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the sense-enable device, so the series foot costs little speed
xsr5 s_a sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the sense-enable reset
xsr6 s_b sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the sense-enable reset
xsr7 sx_a sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the sense-enable reset
xsr8 sx_b sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the sense-enable reset

* auto-zero switch drive
* the switch gates swing between the rails with no boost. at an auto-zero point near 1.25 v the
* loop still settles within the period at ss_cold and sf_cold, and a boosted gate had cost about
* a third of the amplifier's read energy.
xazi1n az_b az_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter; it drives the gate driver and the tail latch
xazi1p az_b az_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xazi2n gate_az az_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two switch gates and the equalizer, about 10 ff
xazi2p gate_az az_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two switch gates and the equalizer, about 10 ff

* tail fingers two to four
xtail2 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xtail3 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xtail4 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
.ends sense_amp
