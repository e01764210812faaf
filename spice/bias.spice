.subckt bias vdd vss vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum

* rb, 18 rin units
xrb1 vres rb1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; same unit as rin, 5 kohm
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb18 rb17 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* loop break for stability benches, 0 v in operation
vprobe vfb vres dc 0 ac 0

* v-to-i amplifier
xm1 mirror vfb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/id 21 at 1.25 ua, lvt for headroom at 0.9 v
xm2 pbias vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same density as the units, so no systematic offset
xm4 pbias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail 2.5 ua, one unit, keeps the loop crossing near 6 mhz

* pass branch into rb
xmp_pass p_pass pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; unit 2.5 ua, gm/id 8 at l 2
xmc_pass vres pcas p_pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; cascode, vsd about 0.3 v

* nmos reference, 10 ua
xmp_ref p_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; unit 2.5 ua
xmc_ref nbias pcas p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; cascode, vsd about 0.3 v
xmnc_ref nbias ncas n_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; low-voltage cascode diode
xmn_ref n_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; unit 2.5 ua, gm/id 9 at l 2

* cascode gates
* these two units are not cascoded. with cascodes each gate would wait for the other and the cell could stay off.
xmn_pcas1 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; w/l 0.5, vsg 0.9 v leaves the units 0.3 v
xmp_ncas1 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; w/l 0.1, vgs 1.04 v leaves the units 0.26 v

* start-up
* kick stays high while no current flows, so msu pushes current into nbias and msp pulls pbias down.
xmku kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, about 1 ua
xmkd kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 ua pull-down once nbias is up
xmsu vdd kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; also pulls pbias down, which halves the start-up time

* dominant pole on pbias
xcc vdd pbias sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.2 pf

* ib_ota, 4 units
xmp_ota p_ota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmc_ota ib_ota pcas p_ota vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* ib_dacn, 4 units
xmp_dacn p_dacn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmc_dacn ib_dacn pcas p_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* ib_vco, 4 units
xmp_vco p_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmc_vco ib_vco pcas p_vco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* ib_m2, 7 units, so the nrz minor dac unit is 4.375 ua (k2 0.81 at kvi 0.0232 per ua)
xmp_m2 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7
xmc_m2 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7

* ib_m0, 8 units, so the rz minor dac unit is 5 ua (k0 0.40 at kvi 0.0202 per ua)
xmp_m0 p_m0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xmc_m0 ib_m0 pcas p_m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8

* ib_dacp, 4 units
xmn_dacp n_dacp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmnc_dacp ib_dacp ncas n_dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* ib_sum, 4 units
xmn_sum n_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmnc_sum ib_sum ncas n_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* bias lines
cw_pbias pbias vss 20f ; wire estimate
cw_pcas pcas vss 20f ; wire estimate
cw_nbias nbias vss 20f ; wire estimate
cw_ncas ncas vss 20f ; wire estimate
.ends bias
