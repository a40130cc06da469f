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
xcp in_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16 $ about 38 ff storage; 43 ff settles too slowly at ss_cold with the 1.5 um switches
xcn in_n plate_n sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16 $ about 38 ff storage; 43 ff settles too slowly at ss_cold with the 1.5 um switches

* preamplifier
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gm per current, so a 17 ua tail keeps the gain
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gm per current, so a 17 ua tail keeps the gain
xrln vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=55 $ ratio to the bias reference sets the auto-zero point; this length sets a 17 ua tail
xrlp vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=55 $ ratio to the bias reference sets the auto-zero point; this length sets a 17 ua tail
* the tail is four fingers of the reference diode, so that its ratio holds at every corner. the
* switch sits above them, so that vbias sees no source step when it turns on.
xtail1 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xfoot tail sa_en sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops 27 mv at tt; common to both sides, so it adds no offset

* auto-zero switches
xazp out_n gate_az in_p vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ smallest that settles the loop in one period at 17 ua with its gate at 0 v
xazn out_p gate_az in_n vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ smallest that settles the loop in one period at 17 ua with its gate at 0 v

* strongarm latch
xsa1 sx_a out_p sa_t vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ long for matching; by the kit's figures its offset is the largest left after auto-zero
xsa2 sx_b out_n sa_t vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ long for matching; by the kit's figures its offset is the largest left after auto-zero
xsat sa_t sae sa_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on sense enable
xsn1 s_a s_b sx_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first width for matching; at l=0.3 the slower decision cost offset at ss_cold
xsn2 s_b s_a sx_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first width for matching; at l=0.3 the slower decision cost offset at ss_cold
xsp1 s_a s_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its offset term stays under 0.25 mv at every corner, so it keeps the small size
xsp2 s_b s_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its offset term stays under 0.25 mv at every corner, so it keeps the small size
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
xna_p dec_an dec_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; only the falling output edge is timed
xnb_n dec_bn dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, the same on both sides
xnb_p dec_bn dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; only the falling output edge is timed
xla1 q_int dec_an la_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a set never fights the series pair
xla2 la_x q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a set never fights the series pair
xla3 q_int dec_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it sets the latch, whose nodes carry a few ff
xla4 q_int q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it sets the latch, whose nodes carry a few ff
xlb1 q_b dec_bn lb_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a set never fights the series pair
xlb2 lb_x q_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a set never fights the series pair
xlb3 q_b dec_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it sets the latch, whose nodes carry a few ff
xlb4 q_b q_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it sets the latch, whose nodes carry a few ff
xqn q q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff in about 50 ps
xqp q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff in about 50 ps

* amplifier enable, high from auto-zero until the decision
* the strongarm resets on its own decision, and the preamplifier tail turns off with it, while
* the preamplifier outputs still sit at their operating point. resetting on the fall of sense
* enable instead, with the outputs already pulled up to vdd, kicked them about 0.47 v above the
* supply through the input pair's channel charge.
xsaf sa_f sa_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the sense-enable device in series
xsr5 s_a sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a slower reset only lengthens the decision pulse
xsr6 s_b sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a slower reset only lengthens the decision pulse
xsr7 sx_a sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a slower reset only lengthens the decision pulse
xsr8 sx_b sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; a slower reset only lengthens the decision pulse

* auto-zero switch drive
* the switch gates swing between the rails with no boost. at an auto-zero point near 1.25 v the
* loop still settles within the period at ss_cold and sf_cold, and a boosted gate had cost about
* a third of the amplifier's read energy.
xazi1n az_b az_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter; it drives the gate driver only
xazi1p az_b az_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, pmos twice as wide for equal edges
xazi2n gate_az az_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two switch gates, the equalizer and the enable pull-up, about 9 ff
xazi2p gate_az az_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two switch gates, the equalizer and the enable pull-up, about 9 ff

* tail fingers two to four
xtail2 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xtail3 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size
xtail4 sink vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reference diode size

* enable set by auto-zero, cleared by either decision, held by a keeper that auto-zero lifts
xenu sa_en gate_az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the enable, about 9 ff, early in the auto-zero period
xena sa_en dec_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overpowers the long keeper within a buffer delay
xenb sa_en dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overpowers the long keeper within a buffer delay
xkin sa_hold sa_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xkip sa_hold sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it only drives the keeper
xkfn sa_en sa_hold keep_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the enable low until auto-zero
xkgn keep_x gate_az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lets the pull-up win during auto-zero
xkfp sa_en sa_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, so a decision wins at once

* preamplifier outputs tied together from the decision until the next auto-zero
* the strongarm reset lifts its tail node and inner nodes under the input pair and returns the
* charge that the decision pulled from the preamplifier outputs. the loads refill the high output
* in between, so on a large split that charge lifted it about 0.18 v above the supply. tied, it
* lands on the mean of both outputs, well below the supply.
xeqout out_p sa_en out_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; it only shares charge after the decision, and adds little load to the preamplifier outputs
.ends sense_amp
