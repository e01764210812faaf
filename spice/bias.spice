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
xmp_pass1 p_pass pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 2.5 ua, gm/id 8 at l 2
xmp_pass2 p_pass pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pass3 p_pass pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pass4 p_pass pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_pass1 vres pcas p_pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, vsd about 0.3 v
xmc_pass2 vres pcas p_pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_pass3 vres pcas p_pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_pass4 vres pcas p_pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 10 ua
xmp_ref1 p_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 2.5 ua
xmp_ref2 p_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ref3 p_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ref4 p_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ref1 nbias pcas p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, vsd about 0.3 v
xmc_ref2 nbias pcas p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ref3 nbias pcas p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ref4 nbias pcas p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc_ref1 nbias ncas n_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low-voltage cascode diode
xmnc_ref2 nbias ncas n_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_ref3 nbias ncas n_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_ref4 nbias ncas n_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ref1 n_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2.5 ua, gm/id 9 at l 2
xmn_ref2 n_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ref3 n_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ref4 n_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmp_ota1 p_ota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ota2 p_ota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ota3 p_ota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ota4 p_ota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ota1 ib_ota pcas p_ota vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ota2 ib_ota pcas p_ota vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ota3 ib_ota pcas p_ota vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_ota4 ib_ota pcas p_ota vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_dacn, 4 units
xmp_dacn1 p_dacn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_dacn2 p_dacn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_dacn3 p_dacn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_dacn4 p_dacn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_dacn1 ib_dacn pcas p_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_dacn2 ib_dacn pcas p_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_dacn3 ib_dacn pcas p_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_dacn4 ib_dacn pcas p_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_vco, 4 units
xmp_vco1 p_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vco2 p_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vco3 p_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vco4 p_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_vco1 ib_vco pcas p_vco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_vco2 ib_vco pcas p_vco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_vco3 ib_vco pcas p_vco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_vco4 ib_vco pcas p_vco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_m2, 5 units, so the nrz minor dac unit is 3.125 ua (k2 0.72)
xmp_m21 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m22 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m23 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m24 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m21 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m22 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m23 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m24 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m25 p_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m25 ib_m2 pcas p_m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_m0, 4 units
xmp_m01 p_m0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m02 p_m0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m03 p_m0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m04 p_m0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m01 ib_m0 pcas p_m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m02 ib_m0 pcas p_m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m03 ib_m0 pcas p_m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc_m04 ib_m0 pcas p_m0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_dacp, 4 units
xmn_dacp1 n_dacp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dacp2 n_dacp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dacp3 n_dacp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dacp4 n_dacp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_dacp1 ib_dacp ncas n_dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_dacp2 ib_dacp ncas n_dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_dacp3 ib_dacp ncas n_dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_dacp4 ib_dacp ncas n_dacp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_sum, 4 units
xmn_sum1 n_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sum2 n_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sum3 n_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_sum4 n_sum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_sum1 ib_sum ncas n_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_sum2 ib_sum ncas n_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_sum3 ib_sum ncas n_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc_sum4 ib_sum ncas n_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines
cw_pbias pbias vss 20f ; wire estimate
cw_pcas pcas vss 20f ; wire estimate
cw_nbias nbias vss 20f ; wire estimate
cw_ncas ncas vss 20f ; wire estimate
.ends bias
