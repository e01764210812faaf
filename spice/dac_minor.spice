* minor loop dac into the vco tune nodes

.subckt dac_minor_unit vdd vss b dump enable outp outn ng ncas

* steering drive
* the gate pull-ups take their supply from enable, the shared complement of
* dump, which stands in for the series pmos of a nor2
xmbinvn bn b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; inv_1 sizes
xmbinvp bn b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgpup gatep bn enable vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor2_1 sizes
xmgpdn gatep bn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmgpdump gatep dump vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmgnup gaten b enable vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgndn gaten b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmgndump gaten dump vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* steering and dump switches
xmswp outp gatep steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, 4.375 ua (nrz) or 5 ua (rz)
xmswn outn gaten steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmswd vdd dump steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascoded sink
xmcas steer ncas tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/id 16 at 2.5 ua
xmsink tap ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gm/id 12, 1% sigma
.ends

.subckt dac_minor vdd vss clk rz b0 b1 b2 b3 b4 b5 b6 b7 outp outn ib

* return to zero while clk is high
* enable follows dump through its own inverter rather than taking dumpb, so
* the dump switch closes before the steering gates fall
xmdumpbp1 dumpb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand2_2 input load on clk
xmdumpbp2 dumpb rz vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdumpbn1 dumpb clk dumpstack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmdumpbn2 dumpstack rz vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmdumpn dump dumpb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; inv_4 sizes keep the rz pulse width
xmdumpp dump dumpb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmenablen enable dump vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; ends the fight with the gate pull-downs early
xmenablep enable dump vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; supplies up to 16 gate pull-ups
cdump dump vss 20f ; wire estimate
cenable enable vss 20f ; wire estimate

* reference, 10 ua in, four unit sinks
* the four sinks only matter as a sum, so they are one instance with mult
* equal to m, which draws a single mismatch term for the sum
xrshift ib ng vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; 20 kohm, 0.35 v (nrz, 17.5 ua) or 0.4 v (rz, 20 ua) for the sink vds
xmcasd ng ib tapd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four unit cascodes
xmsinkd tapd ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 ; im = ib / 4
cng ng vss 15f ; wire estimate
cncas ib vss 15f ; wire estimate

* units
xu0 vdd vss b0 dump enable outp outn ng ib dac_minor_unit
xu1 vdd vss b1 dump enable outp outn ng ib dac_minor_unit
xu2 vdd vss b2 dump enable outp outn ng ib dac_minor_unit
xu3 vdd vss b3 dump enable outp outn ng ib dac_minor_unit
xu4 vdd vss b4 dump enable outp outn ng ib dac_minor_unit
xu5 vdd vss b5 dump enable outp outn ng ib dac_minor_unit
xu6 vdd vss b6 dump enable outp outn ng ib dac_minor_unit
xu7 vdd vss b7 dump enable outp outn ng ib dac_minor_unit
coutp outp vss 20f ; wire estimate
coutn outn vss 20f ; wire estimate
.ends
