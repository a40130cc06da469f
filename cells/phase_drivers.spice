* phase drivers
.subckt phase_drivers row_in0 row_in1 row_in2 row_in3 sel_in0 sel_in1 sel_in2 sel_in3
+ wl_en_in pre_n_in az_n_in iso_in wde_in sae_in wdata_in0 wdata_in1 wdata_in2 wdata_in3
+ row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ wl_en pre_n az_n iso wde sae wdata0 wdata1 wdata2 wdata3 vdd vss

* PMOS devices are drawn at L 0.2 um, because pfet_01v8 at 0.15 um leaks
* about 180 nA/um at ff_hot and these chains would draw about 16 uA asleep.

* auto-zero release, two stages
xaz1n az_n_x az_n_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 3 fF on the 1k source
xaz1p az_n_x az_n_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges into the 9 fF output stage
xaz2n az_n az_n_x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 27 fF measured at a fanout of about three, closes auto-zero in 0.23 ns at ss_cold
xaz2p az_n az_n_x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 27 fF measured at a fanout of about three, the rising edge still opens auto-zero first

* isolation, same chain as auto-zero
xiso1n iso_x iso_in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 3 fF on the 1k source
xiso1p iso_x iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ near equal edges into the 17 fF output stage
xiso2n iso iso_x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 44 fF measured, the falling edge hands the caps back for auto-zero
xiso2p iso iso_x vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 44 fF measured, the rising edge isolates the caps first

* sense enable, two stages skewed for the rising edge
* The rising edge is on the access path and the falling edge has 2 ns, so the
* first stage has a low trip point and the second a strong pull-up.
xsae1n sae_x sae_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the pmos, so the stage trips early on the rising edge
xsae1p sae_x sae_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the nmos, the falling edge has 2 ns
xsae2n sae sae_x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the falling edge has 2 ns
xsae2p sae sae_x vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 40 fF measured in 0.13 ns at ss_cold, l 0.18 for drive at low leakage

* precharge, four stages
xpre1n pre_n_x pre_n_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xpre1p pre_n_x pre_n_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xpre2n pre_n_y pre_n_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fanout of three
xpre2p pre_n_y pre_n_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, fanout of three
xpre3n pre_n_z pre_n_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout of about three
xpre3p pre_n_z pre_n_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about three
xpre4n pre_n pre_n_z vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ about 58 fF of 26 um of pull-up gates and 30 fF of wire, at a fanout of about six
xpre4p pre_n pre_n_z vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ about 58 fF at a fanout of about six; the slower release only widens its lead on the word line

* word line enable, six stages
xwl1n wl_en_u wl_en_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwl1p wl_en_u wl_en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the weak pull-up halves the stage's gate load for the same rising delay
xwl2n wl_en_v wl_en_u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwl2p wl_en_v wl_en_u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the weak pull-up halves the stage's gate load for the same rising delay
xwl3n wl_en_w wl_en_v vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwl3p wl_en_w wl_en_v vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the weak pull-up halves the stage's gate load for the same rising delay
xwl4n wl_en_x wl_en_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwl4p wl_en_x wl_en_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the weak pull-up halves the stage's gate load for the same rising delay
xwl5n wl_en_y wl_en_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum into the driver
xwl5p wl_en_y wl_en_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the weak pull-up halves the stage's gate load for the same rising delay
xwl6n wl_en wl_en_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 14 fF measured of decoder enable gates and wire
xwl6p wl_en wl_en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 14 fF measured of decoder enable gates and wire

* write enable, six stages
xwde1n wde_u wde_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwde1p wde_u wde_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay stage
xwde2n wde_v wde_u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwde2p wde_v wde_u vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay stage
xwde3n wde_w wde_v vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwde3p wde_w wde_v vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay stage
xwde4n wde_x wde_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay stage
xwde4p wde_x wde_w vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay stage
xwde5n wde_y wde_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds wde behind the precharge release
xwde5p wde_y wde_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds wde behind the precharge release
xwde6n wde wde_y vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 48 fF measured, a fanout of eight holds wde behind the precharge release
xwde6p wde wde_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 48 fF measured, a fanout of eight holds wde behind the precharge release

* column select nmos gates, writes only
* A read near the supply passes through the mux pmos alone, so the nmos gates are raised only
* while iso is high. A read that changes its column then switches no sel line.
xsel0an sel0_x iso_in sel0_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did; iso next to the output, so a read's select edge moves almost no charge
xsel0bn sel0_m sel_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did
xsel0ap sel0_x iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel0bp sel0_x sel_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel02n sel0 sel0_x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 24 fF measured of mux nmos gates and wire
xsel02p sel0 sel0_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 24 fF measured of mux nmos gates and wire
xsel1an sel1_x iso_in sel1_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did; iso next to the output, so a read's select edge moves almost no charge
xsel1bn sel1_m sel_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did
xsel1ap sel1_x iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel1bp sel1_x sel_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel12n sel1 sel1_x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 24 fF measured of mux nmos gates and wire
xsel12p sel1 sel1_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 24 fF measured of mux nmos gates and wire
xsel2an sel2_x iso_in sel2_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did; iso next to the output, so a read's select edge moves almost no charge
xsel2bn sel2_m sel_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did
xsel2ap sel2_x iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel2bp sel2_x sel_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel22n sel2 sel2_x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 24 fF measured of mux nmos gates and wire
xsel22p sel2 sel2_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 24 fF measured of mux nmos gates and wire
xsel3an sel3_x iso_in sel3_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did; iso next to the output, so a read's select edge moves almost no charge
xsel3bn sel3_m sel_in3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stack of two at 0.6 um pulls down about as the 0.42 um inverter did
xsel3ap sel3_x iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel3bp sel3_x sel_in3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sel falls with iso at the end of a write, which has 2 ns
xsel32n sel3 sel3_x vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 24 fF measured of mux nmos gates and wire
xsel32p sel3 sel3_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 24 fF measured of mux nmos gates and wire

* column select complement, three stages
* Its own chain from the pin keeps sel_n within about 30 ps of a write's sel,
* which follows iso on the same edge.
xseln01n sel_n0_x sel_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xseln01p sel_n0_x sel_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xseln02n sel_n0_y sel_n0_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small middle stage keeps sel_n near sel
xseln02p sel_n0_y sel_n0_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small middle stage keeps sel_n near sel
xseln03n sel_n0 sel_n0_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln03p sel_n0 sel_n0_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln11n sel_n1_x sel_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xseln11p sel_n1_x sel_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xseln12n sel_n1_y sel_n1_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small middle stage keeps sel_n near sel
xseln12p sel_n1_y sel_n1_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small middle stage keeps sel_n near sel
xseln13n sel_n1 sel_n1_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln13p sel_n1 sel_n1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln21n sel_n2_x sel_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xseln21p sel_n2_x sel_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xseln22n sel_n2_y sel_n2_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small middle stage keeps sel_n near sel
xseln22p sel_n2_y sel_n2_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small middle stage keeps sel_n near sel
xseln23n sel_n2 sel_n2_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln23p sel_n2 sel_n2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln31n sel_n3_x sel_in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xseln31p sel_n3_x sel_in3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xseln32n sel_n3_y sel_n3_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small middle stage keeps sel_n near sel
xseln32p sel_n3_y sel_n3_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small middle stage keeps sel_n near sel
xseln33n sel_n3 sel_n3_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five
xseln33p sel_n3 sel_n3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 21 fF measured of mux pmos gates and wire, fanout of about five

* row address, two stages
xrow01n row0_x row_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xrow01p row0_x row_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xrow02n row0 row0_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 fF of predecoder inputs, minimum
xrow02p row0 row0_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of predecoder inputs
xrow11n row1_x row_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xrow11p row1_x row_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xrow12n row1 row1_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 fF of predecoder inputs, minimum
xrow12p row1 row1_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of predecoder inputs
xrow21n row2_x row_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xrow21p row2_x row_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xrow22n row2 row2_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 fF of predecoder inputs, minimum
xrow22p row2 row2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of predecoder inputs
xrow31n row3_x row_in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xrow31p row3_x row_in3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xrow32n row3 row3_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 fF of predecoder inputs, minimum
xrow32p row3 row3_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of predecoder inputs

* write data, two stages
xwd01n wdata0_x wdata_in0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xwd01p wdata0_x wdata_in0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xwd02n wdata0 wdata0_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 10 fF, one write driver
xwd02p wdata0 wdata0_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 10 fF, one write driver
xwd11n wdata1_x wdata_in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xwd11p wdata1_x wdata_in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xwd12n wdata1 wdata1_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 10 fF, one write driver
xwd12p wdata1 wdata1_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 10 fF, one write driver
xwd21n wdata2_x wdata_in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xwd21p wdata2_x wdata_in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xwd22n wdata2 wdata2_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 10 fF, one write driver
xwd22p wdata2 wdata2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 10 fF, one write driver
xwd31n wdata3_x wdata_in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input
xwd31p wdata3_x wdata_in3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near equal edges
xwd32n wdata3 wdata3_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 10 fF, one write driver
xwd32p wdata3 wdata3_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 10 fF, one write driver

.ends phase_drivers
