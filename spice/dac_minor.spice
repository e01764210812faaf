* minor loop dac into the vco tune nodes

.subckt dac_minor_unit vdd vss b dump outp outn ng ncas

* steering drive
xinvb b vss vss vdd vdd bn sky130_fd_sc_hd__inv_1
xnorp bn dump vss vss vdd vdd gatep sky130_fd_sc_hd__nor2_1
xnorn b dump vss vss vdd vdd gaten sky130_fd_sc_hd__nor2_1

* steering and dump switches
xmswp outp gatep steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, 2.5 ua
xmswn outn gaten steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmswd vdd dump steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascoded sink
xmcas steer ncas tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/id 16 at 2.5 ua
xmsink tap ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gm/id 12, 1% sigma
.ends

.subckt dac_minor vdd vss clk rz b0 b1 b2 b3 b4 b5 b6 b7 outp outn ib

* return to zero while clk is high
xnanddump clk rz vss vss vdd vdd dumpb sky130_fd_sc_hd__nand2_2
xinvdump dumpb vss vss vdd vdd dump sky130_fd_sc_hd__inv_4
cdump dump vss 20f ; wire estimate

* reference, 10 ua in, four unit sinks
xrshift ib ng vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; 20 kohm, 0.2 v for the sink vds
xmcasd ng ib tapd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four unit cascodes
xmsinkd0 tapd ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; im = ib / 4
xmsinkd1 tapd ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsinkd2 tapd ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsinkd3 tapd ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
cng ng vss 15f ; wire estimate
cncas ib vss 15f ; wire estimate

* units
xu0 vdd vss b0 dump outp outn ng ib dac_minor_unit
xu1 vdd vss b1 dump outp outn ng ib dac_minor_unit
xu2 vdd vss b2 dump outp outn ng ib dac_minor_unit
xu3 vdd vss b3 dump outp outn ng ib dac_minor_unit
xu4 vdd vss b4 dump outp outn ng ib dac_minor_unit
xu5 vdd vss b5 dump outp outn ng ib dac_minor_unit
xu6 vdd vss b6 dump outp outn ng ib dac_minor_unit
xu7 vdd vss b7 dump outp outn ng ib dac_minor_unit
coutp outp vss 20f ; wire estimate
coutn outn vss 20f ; wire estimate
.ends
