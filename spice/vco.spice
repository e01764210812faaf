.subckt vco_starved_inverter in out pbias nbias vdd vss wp=1 wn=1 wpull=1 wpush=0.5 mp=1 mn=1
xsource top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} m={mp} mult={mp}
xpull out in top vdd sky130_fd_pr__pfet_01v8_lvt w={wpull} l=0.35 ad={0.29*wpull} as={0.29*wpull} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
xpush out in bottom vss sky130_fd_pr__nfet_01v8 w={wpush} l=0.15 ad={0.29*wpush} as={0.29*wpush} pd={2*(wpush+0.29)} ps={2*(wpush+0.29)}
xsink bottom nbias vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} m={mn} mult={mn}
.ends vco_starved_inverter

.subckt vco_node_load node vdd vss w=2 l=0.45
xlow vss node vss vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xhigh vdd node vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends vco_node_load

.subckt vco vdd vss en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* bias input
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 ua from the bias cell
xmstack_sink p_stack ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 ua for each stack
xmstack_turn n_feed ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstack_pdiode n_feed n_feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstack_source n_stack n_feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local reference, vgs/rn plus vsg/rp
* the ring delay goes as c (vgs + vsg) / i, so this current leaves r times c.
* the shift and follower devices cancel, and the stacks run from ib.
xmn_replica n_mid n_mid vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; ring push device at the stack current, low density so it tracks the process
xmn_shift n_stack n_stack n_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_follow pref n_stack n_res vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cancels the shift device
xrn n_res vss vss sky130_fd_pr__res_high_po w=0.35 l=92 ; 94 kohm, about 7.5 ua at tt, centres the extracted span on 12.5 mhz

xmp_replica p_mid p_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; ring pull device at the stack current, low density so it tracks the process
xmp_shift p_stack p_stack p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_follow nref p_stack p_res vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cancels the shift device
xrp vdd p_res vss sky130_fd_pr__res_high_po w=0.35 l=92 ; 94 kohm, about 5 ua at tt

* sum into the unit diode
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnref_copy pref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpref_copy unit pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecap_ref pref vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* unit diode, fixed part and coarse bits, all of the unit width
* one instance a group, so each group draws the mismatch of its sum
xmunit unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 ; unit 0.7 ua, l 8 is the longest bin of the kit
xmfixed fixed unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=38 mult=38 ; n0 38, so that the extracted span is 1.03 of its 6.25 mhz minimum
xsfixed pbias vdd fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmcoarse0 coarse0 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscoarse0 pbias cb0 coarse0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcoarse1 coarse1 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xscoarse1 pbias cb1 coarse1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcoarse2 coarse2 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xscoarse2 pbias cb2 coarse2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcoarse3 coarse3 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xscoarse3 pbias cb3 coarse3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xmcoarse4 coarse4 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xscoarse4 pbias cb4 coarse4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* master, sums the units and the tune difference
xmmaster pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; eight ring sources wide in four drawn fingers, 35 ua at code 16
xmnfeed nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; eight ring sources wide, so nbias follows a tune step within a few ns
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; eight ring sinks wide, at the ring current density
xdecap_p pbias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdecap_n nbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tune inputs
* both common-gate paths meet at pbias through one 1:1 mirror, so their
* common-mode currents cancel and only the difference moves the master.
xmsink_p tune_p ib vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.09 as=1.09 pd=8.08 ps=8.08 m=4 mult=4 ; 37.5 ua, above the 5 ua that the summer and both minor dacs draw from the node at rest and the summer's 18 ua swing
xmsink_n tune_n ib vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.09 as=1.09 pd=8.08 ps=8.08 m=4 mult=4
xmgate_p tune_mirror tune_bias tune_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; two fingers as drawn, 8 um in all
xmgate_n pbias tune_bias tune_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtune_diode tune_mirror tune_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 ; master density at 44 ua, so its drain matches pbias
xmtune_copy pbias tune_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* common-gate bias, a replica at a tenth of the current
xmreplica_sink replica_top ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreplica_load replica_top replica_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_feed tune_bias replica_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_gate tune_bias tune_bias replica_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreplica_foot replica_foot replica_foot vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecap_tune tune_bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ring, a and b halves, twisted at the end
xring_a0 b3 a0 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5 ; 4.4 ua at code 16
xring_a1 a0 a1 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_a2 a1 a2 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_a3 a2 a3 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_b0 a3 b0 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_b1 b0 b1 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_b2 b1 b2 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5
xring_b3 b2 b3 pbias nbias vdd vss vco_starved_inverter wp=2 wn=1 wpull=1 wpush=0.5

* keepers
xkeep_b0 a0 b0 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5 ; pull-down above the ring pull-up, so the static state escapes
xkeep_a0 b0 a0 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_b1 a1 b1 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_a1 b1 a1 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_b2 a2 b2 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_a2 b2 a2 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_b3 a3 b3 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5
xkeep_a3 b3 a3 pbias nbias vdd vss vco_starved_inverter wp=1 wn=1.25 wpull=1 wpush=0.5

* node loads
xload_a0 a0 vdd vss vco_node_load w=0.6 l=0.45 ; the drawn wiring, about 13 ff a node with the partner and neighbour couplings counted double, replaces the rest
xload_a1 a1 vdd vss vco_node_load w=0.6 l=0.45
xload_a2 a2 vdd vss vco_node_load w=0.6 l=0.45
xload_a3 a3 vdd vss vco_node_load w=0.6 l=0.45
xload_b0 b0 vdd vss vco_node_load w=0.6 l=0.45
xload_b1 b1 vdd vss vco_node_load w=0.6 l=0.45
xload_b2 b2 vdd vss vco_node_load w=0.6 l=0.45
xload_b3 b3 vdd vss vco_node_load w=0.6 l=0.45

* outputs
* strong but starved, so each edge lasts about one phase step and the averaged
* neighbours cross midway between their edges
xout_ph0 b0 ph0 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2 ; 35 ua at code 16, twice the averaging load
xout_ph1 a1 ph1 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph2 b2 ph2 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph3 a3 ph3 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph4 a0 ph4 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph5 b1 ph5 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph6 a2 ph6 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xout_ph7 b3 ph7 pbias nbias vdd vss vco_starved_inverter wp=4 mp=4 wn=4 mn=2 wpull=4 wpush=2
xoload_ph0 ph0 vdd vss vco_node_load w=4 l=2 ; about 140 ff, edges near one phase step
xoload_ph1 ph1 vdd vss vco_node_load w=4 l=2
xoload_ph2 ph2 vdd vss vco_node_load w=4 l=2
xoload_ph3 ph3 vdd vss vco_node_load w=4 l=2
xoload_ph4 ph4 vdd vss vco_node_load w=4 l=2
xoload_ph5 ph5 vdd vss vco_node_load w=4 l=2
xoload_ph6 ph6 vdd vss vco_node_load w=4 l=2
xoload_ph7 ph7 vdd vss vco_node_load w=4 l=2

* enable holds a0 high and b0 low
xmenable_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenable_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhold_a a0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhold_b b0 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco
