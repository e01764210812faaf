* main feedback dac

.subckt dac_main_unit vdd vss clkn clkb x d vgp vgn ng ncas

* master, open while clk is high
* a and dn are dynamic for one clock half. a sees no leakage path because x
* holds still while clk is low, and dn was checked for droop at ff 100 c.
xmtgmn x clkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, loads x like the cell flop
xmtgmp x clkn a vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvmn b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives dn only
xminvmp b a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement of b for the second slave
xminv2n b2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv2p b2 b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave, open while clk is low
xmtgsn2 b2 clkn dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtgsp2 b2 clkb dp vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmtgsn b clkn dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, holds the early dn fall back to centre the overlap
xmtgsp b clkb dn vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; sets the dn rise, matched to the cell flop at ss

* output buffer
xminvdn d dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; low threshold, d falls early and rises late like the cell flop
xminvdp d dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* dummy of the output buffer, so dp carries the load of dn
xminvdn2 dd dp vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xminvdp2 dd dp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cdd dd vss 10f

* overlapping switch drive
* the cross-coupled nand pair raises one gate before the other falls, which
* keeps the unit current flowing through every transition
xmnandpp1 sp dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as on the vgn side, now that dn and dp leave the slaves on one edge
xmnandpp2 sp sn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand2_1 sizes otherwise
xmnandpn1 sp dn stackp vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnandpn2 stackp sn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnandnp1 sn dp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandnp2 sn sp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandnn1 sn dp stackn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnandnn2 stackn sp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* steering pair
xmswp vgp sp steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the cascode 0.2 v at ss
xmswn vgn sn steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded degenerated sink
xmcas steer ncas tap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/id 14, lvt leaves the sink 0.22 v at ss
xmsink tap ng src vss sky130_fd_pr__nfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; gm/id 8, 390 um2 for a 0.045% vth term
xrdeg src vss vss sky130_fd_pr__res_high_po w=5.73 l=351.81 ; 20 kohm, 0.25 v at 12.5 ua, 0.046% body sigma
.ends

.subckt dac_main vdd vss clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ibn ibp

* clock phases
xmclknn clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clkinv_2 input load on clk
xmclknp clkn clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmclkbn clkb clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 16 gates and the wire
xmclkbp clkb clkn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclkn clkn vss 20f ; wire estimate
cclkb clkb vss 20f ; wire estimate

* nmos reference, 10 ua in, cascode gate shifted up by rshift
xrshiftn ibn ng vss sky130_fd_pr__res_high_po w=1.41 l=42.4 ; 10 kohm, 0.1 v shift keeps ibn near 1.2 v
xmcasd ng ibn tapd vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.93 as=0.93 pd=6.98 ps=6.98 ; 0.8 of unit cascode
xmsinkd tapd ng srcd vss sky130_fd_pr__nfet_01v8 w=22.4 l=14 ad=6.5 as=6.5 pd=45.38 ps=45.38 ; 0.8 of unit, iu = 1.25 iref
xrdegd srcd vss vss sky130_fd_pr__res_high_po w=5.73 l=440.09 ; 25 kohm, 1.25 of unit
cng ng vss 20f ; wire estimate
cncas ibn vss 20f ; wire estimate

* units
xu0 vdd vss clkn clkb x0 d0 vgp vgn ng ibn dac_main_unit
xu1 vdd vss clkn clkb x1 d1 vgp vgn ng ibn dac_main_unit
xu2 vdd vss clkn clkb x2 d2 vgp vgn ng ibn dac_main_unit
xu3 vdd vss clkn clkb x3 d3 vgp vgn ng ibn dac_main_unit
xu4 vdd vss clkn clkb x4 d4 vgp vgn ng ibn dac_main_unit
xu5 vdd vss clkn clkb x5 d5 vgp vgn ng ibn dac_main_unit
xu6 vdd vss clkn clkb x6 d6 vgp vgn ng ibn dac_main_unit
xu7 vdd vss clkn clkb x7 d7 vgp vgn ng ibn dac_main_unit

* pmos reference, 10 ua out of ibp
xrshiftp pg ibp vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; 20 kohm, 0.2 v shift
xmpsd ptapd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; gm/id 8, lvt for headroom
xmpcd pg ibp ptapd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one fifth of output cascode
cpg pg vss 20f ; wire estimate
cpcas ibp vss 20f ; wire estimate

* common-mode sources, 5 x 10 ua each
* only the sum of the five copies matters, so each source is one instance
* with mult equal to m, which draws a single mismatch term for the sum
xmpp ptapp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=5 mult=5 ; copies of the reference device
xmpcp vgp ibp ptapp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/id 10 at 50 ua
xmpn ptapn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=5 mult=5
xmpcn vgn ibp ptapn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* summing nodes
cvgp vgp vss 40f ; wire estimate
cvgn vgn vss 40f ; wire estimate
.ends
