* main feedback dac

.subckt dac_main_unit vdd vss clkn x d vgp vgn ng ncas

* retiming on the falling clock
xflop clkn x vss vss vdd vdd d dn sky130_fd_sc_hd__dfxbp_1

* overlapping switch drive
* the cross-coupled nand pair raises one gate before the other falls, which
* keeps the unit current flowing through every transition
xnandp dn sn vss vss vdd vdd sp sky130_fd_sc_hd__nand2_1
xnandn d sp vss vss vdd vdd sn sky130_fd_sc_hd__nand2_1

* steering pair
xmswp vgp sp steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the cascode 0.2 v at ss
xmswn vgn sn steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded degenerated sink
xmcas steer ncas tap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/id 14, lvt leaves the sink 0.22 v at ss
xmsink tap ng src vss sky130_fd_pr__nfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; gm/id 8, 390 um2 for a 0.045% vth term
xrdeg src vss vss sky130_fd_pr__res_high_po w=5.73 l=351.81 ; 20 kohm, 0.25 v at 12.5 ua, 0.046% body sigma
.ends

.subckt dac_main vdd vss clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ibn ibp

* falling-edge clock
xclkinv clk vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_2
cclkn clkn vss 20f ; wire estimate

* nmos reference, 10 ua in, cascode gate shifted up by rshift
xrshiftn ibn ng vss sky130_fd_pr__res_high_po w=1.41 l=42.4 ; 10 kohm, 0.1 v shift keeps ibn near 1.2 v
xmcasd ng ibn tapd vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.93 as=0.93 pd=6.98 ps=6.98 ; 0.8 of unit cascode
xmsinkd tapd ng srcd vss sky130_fd_pr__nfet_01v8 w=22.4 l=14 ad=6.5 as=6.5 pd=45.38 ps=45.38 ; 0.8 of unit, iu = 1.25 iref
xrdegd srcd vss vss sky130_fd_pr__res_high_po w=5.73 l=440.09 ; 25 kohm, 1.25 of unit
cng ng vss 20f ; wire estimate
cncas ibn vss 20f ; wire estimate

* units
xu0 vdd vss clkn x0 d0 vgp vgn ng ibn dac_main_unit
xu1 vdd vss clkn x1 d1 vgp vgn ng ibn dac_main_unit
xu2 vdd vss clkn x2 d2 vgp vgn ng ibn dac_main_unit
xu3 vdd vss clkn x3 d3 vgp vgn ng ibn dac_main_unit
xu4 vdd vss clkn x4 d4 vgp vgn ng ibn dac_main_unit
xu5 vdd vss clkn x5 d5 vgp vgn ng ibn dac_main_unit
xu6 vdd vss clkn x6 d6 vgp vgn ng ibn dac_main_unit
xu7 vdd vss clkn x7 d7 vgp vgn ng ibn dac_main_unit

* pmos reference, 10 ua out of ibp
xrshiftp pg ibp vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; 20 kohm, 0.2 v shift
xmpsd ptapd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; gm/id 8, lvt for headroom
xmpcd pg ibp ptapd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one fifth of output cascode
cpg pg vss 20f ; wire estimate
cpcas ibp vss 20f ; wire estimate

* common-mode source into vgp, 5 x 10 ua
xmpp0 ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; copies of the reference device
xmpp1 ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpp2 ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpp3 ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpp4 ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpcp vgp ibp ptapp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/id 10 at 50 ua

* common-mode source into vgn, 5 x 10 ua
xmpn0 ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpn1 ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpn2 ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpn3 ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpn4 ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpcn vgn ibp ptapn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* summing nodes
cvgp vgp vss 40f ; wire estimate
cvgn vgn vss 40f ; wire estimate
.ends
