.subckt vco_starved_inverter in out pbias nbias vdd vss wp=1 wn=1
xsource top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpull out in top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt so the trip point sits near vdd/2
xpush out in bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink bottom nbias vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends vco_starved_inverter

.subckt vco_node_load node vdd vss
xlow vss node vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate oxide, not mim, so f tracks oxide not the cap corner
xhigh vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco_node_load

.subckt vco vdd vss en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* input diode
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=4 ad=4.872 as=4.872 pd=34.18 ps=34.18 ; 40 units, pin near 0.7 v

* fixed part, 24 units
xmfixed fixed ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 mult=24 ; unit 0.21 ua at l 4 (narrow-width vth)
xsfixed pbias vdd fixed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 mult=24 ; matches the coarse switches

* coarse bits, binary groups of the unit
* one instance a bit, so each group draws the mismatch of its sum
xmcoarse0 coarse0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscoarse0 pbias cb0 coarse0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcoarse1 coarse1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xscoarse1 pbias cb1 coarse1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmcoarse2 coarse2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xscoarse2 pbias cb2 coarse2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xmcoarse3 coarse3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xscoarse3 pbias cb3 coarse3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xmcoarse4 coarse4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xscoarse4 pbias cb4 coarse4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* master, sums the units and the tune copies
xmmaster pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 ua at code 16
xmnfeed nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a third of the master
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecap_p pbias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdecap_n nbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tune inputs
xmsink_p tune_p ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=4 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; 25 ua, covers the largest inflow
xmsink_n tune_n ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=4 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmgate_p drain_p tune_bias tune_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; common gate, about 3 kohm with gmb at 18 ua
xmgate_n drain_n tune_bias tune_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmload_p drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmload_n drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy_p pbias drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; k 0.22, sourced into the master lowers f
xmcopy_n turn_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmturn_n turn_n turn_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtake_n pbias turn_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sunk from the master, raises f

* common-gate bias, a replica at an eighth of the current
xmreplica_sink replica_top ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmreplica_load replica_top replica_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_feed tune_bias replica_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_gate tune_bias tune_bias replica_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_foot replica_foot replica_foot vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdecap_tune tune_bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ring, a and b halves, twisted at the end
xring_a0 b3 a0 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 ; 3.3 ua at code 16
xring_a1 a0 a1 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_a2 a1 a2 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_a3 a2 a3 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_b0 a3 b0 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_b1 b0 b1 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_b2 b1 b2 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1
xring_b3 b2 b3 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1

* keepers
xkeep_b0 a0 b0 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 ; pull-down above the ring pull-up, so the static state escapes
xkeep_a0 b0 a0 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_b1 a1 b1 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_a1 b1 a1 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_b2 a2 b2 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_a2 b2 a2 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_b3 a3 b3 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25
xkeep_a3 b3 a3 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25

* node loads
xload_a0 a0 vdd vss vco_node_load
xload_a1 a1 vdd vss vco_node_load
xload_a2 a2 vdd vss vco_node_load
xload_a3 a3 vdd vss vco_node_load
xload_b0 b0 vdd vss vco_node_load
xload_b1 b1 vdd vss vco_node_load
xload_b2 b2 vdd vss vco_node_load
xload_b3 b3 vdd vss vco_node_load

* outputs, starved so the edges stay near one stage delay
xout_ph0 b0 ph0 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5 ; 1.7 ua at code 16
xout_ph1 a1 ph1 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph2 b2 ph2 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph3 a3 ph3 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph4 a0 ph4 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph5 b1 ph5 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph6 a2 ph6 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5
xout_ph7 b3 ph7 pbias nbias vdd vss vco_starved_inverter wp=1 wn=0.5

* enable holds a0 high and b0 low
xmenable_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenable_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhold_a a0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhold_b b0 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco
