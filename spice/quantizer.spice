* ring phase quantizer

.subckt quantizer_sampler vdd vss clk inp inn q

* strongarm latch
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; resolves in 0.3 ns at ss
xminp nodep inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inputs cross at 0.9 v
xminn noden inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatchn outm outp nodep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlatchp outp outm noden vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloadn outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloadp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
xmpreom outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpreop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpren nodep clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmprep noden clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, q high when inp was above inn
xnandq outm qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xnandqb outp q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
.ends

.subckt quantizer vdd vss clk loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7

* clocks
xclksample clk vss vss vdd vdd clks sky130_fd_sc_hd__clkbuf_4
xclkflop clk vss vss vdd vdd clkf sky130_fd_sc_hd__clkbuf_4
cclks clks vss 30f ; wire estimate
cclkf clkf vss 20f ; wire estimate

* interpolated phases
* each interpolating sampler compares the average of two neighbouring phases
* with the average of their complements. the two cross at 0.9 v midway between
* the edges, whereas ph[k] and ph[k+5] meet only at a rail.
xravg0a ph0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=49.3 ; 50 kohm, 0.2 ns with the sampler gate
xravg0b ph1 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg0c ph4 mid0b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg0d ph5 mid0b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg1a ph1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg1b ph2 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg1c ph5 mid1b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg1d ph6 mid1b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg2a ph2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg2b ph3 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg2c ph6 mid2b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg2d ph7 mid2b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg3a ph3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg3b ph4 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg3c ph7 mid3b vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xravg3d ph0 mid3b vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* samplers, thresholds every 22.5 degrees in bit order
xsample0 vdd vss clks ph0 ph4 q0 quantizer_sampler
xsample1 vdd vss clks mid0 mid0b q1 quantizer_sampler
xsample2 vdd vss clks ph1 ph5 q2 quantizer_sampler
xsample3 vdd vss clks mid1 mid1b q3 quantizer_sampler
xsample4 vdd vss clks ph2 ph6 q4 quantizer_sampler
xsample5 vdd vss clks mid2 mid2b q5 quantizer_sampler
xsample6 vdd vss clks ph3 ph7 q6 quantizer_sampler
xsample7 vdd vss clks mid3 mid3b q7 quantizer_sampler
cq0 q0 vss 5f ; wire estimate
cq1 q1 vss 5f ; wire estimate
cq2 q2 vss 5f ; wire estimate
cq3 q3 vss 5f ; wire estimate
cq4 q4 vss 5f ; wire estimate
cq5 q5 vss 5f ; wire estimate
cq6 q6 vss 5f ; wire estimate
cq7 q7 vss 5f ; wire estimate

* fs/4 reference, a two-stage johnson counter
* all four states of the counter lie on its cycle, so it needs no reset
xrefa clkf bn vss vss vdd vdd a an sky130_fd_sc_hd__dfxbp_1
xrefb clkf a vss vss vdd vdd b bn sky130_fd_sc_hd__dfxbp_1
xbufa a vss vss vdd vdd ra sky130_fd_sc_hd__buf_2
xbufb b vss vss vdd vdd rb sky130_fd_sc_hd__buf_2
xbufan an vss vss vdd vdd ran sky130_fd_sc_hd__buf_2
cra ra vss 5f ; wire estimate
crb rb vss 15f ; wire estimate
cran ran vss 10f ; wire estimate

* phase error word
xxor0 q0 ra vss vss vdd vdd xr0 sky130_fd_sc_hd__xor2_1
xxor1 q1 rb vss vss vdd vdd xr1 sky130_fd_sc_hd__xor2_1
xxor2 q2 rb vss vss vdd vdd xr2 sky130_fd_sc_hd__xor2_1
xxor3 q3 rb vss vss vdd vdd xr3 sky130_fd_sc_hd__xor2_1
xxor4 q4 rb vss vss vdd vdd xr4 sky130_fd_sc_hd__xor2_1
xxor5 q5 ran vss vss vdd vdd xr5 sky130_fd_sc_hd__xor2_1
xxor6 q6 ran vss vss vdd vdd xr6 sky130_fd_sc_hd__xor2_1
xxor7 q7 ran vss vss vdd vdd xr7 sky130_fd_sc_hd__xor2_1

* previous sample
xprev0 clkf q0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xprev1 clkf q1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xprev2 clkf q2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xprev3 clkf q3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xprev4 clkf q4 vss vss vdd vdd p4 sky130_fd_sc_hd__dfxtp_1
xprev5 clkf q5 vss vss vdd vdd p5 sky130_fd_sc_hd__dfxtp_1
xprev6 clkf q6 vss vss vdd vdd p6 sky130_fd_sc_hd__dfxtp_1
xprev7 clkf q7 vss vss vdd vdd p7 sky130_fd_sc_hd__dfxtp_1

* frequency word
xfxor0 q0 p0 vss vss vdd vdd f0 sky130_fd_sc_hd__xor2_1
xfxor1 q1 p1 vss vss vdd vdd f1 sky130_fd_sc_hd__xor2_1
xfxor2 q2 p2 vss vss vdd vdd f2 sky130_fd_sc_hd__xor2_1
xfxor3 q3 p3 vss vss vdd vdd f3 sky130_fd_sc_hd__xor2_1
xfxor4 q4 p4 vss vss vdd vdd f4 sky130_fd_sc_hd__xor2_1
xfxor5 q5 p5 vss vss vdd vdd f5 sky130_fd_sc_hd__xor2_1
xfxor6 q6 p6 vss vss vdd vdd f6 sky130_fd_sc_hd__xor2_1
xfxor7 q7 p7 vss vss vdd vdd f7 sky130_fd_sc_hd__xor2_1

* loop enable, holds x and fr at 11110000 while low
xbufen loop_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xinven loop_en vss vss vdd vdd enb sky130_fd_sc_hd__inv_2
cen en vss 10f ; wire estimate
cenb enb vss 10f ; wire estimate
xgatex0 xr0 en vss vss vdd vdd x0 sky130_fd_sc_hd__and2_1
xgatex1 xr1 en vss vss vdd vdd x1 sky130_fd_sc_hd__and2_1
xgatex2 xr2 en vss vss vdd vdd x2 sky130_fd_sc_hd__and2_1
xgatex3 xr3 en vss vss vdd vdd x3 sky130_fd_sc_hd__and2_1
xgatex4 xr4 enb vss vss vdd vdd x4 sky130_fd_sc_hd__or2_1
xgatex5 xr5 enb vss vss vdd vdd x5 sky130_fd_sc_hd__or2_1
xgatex6 xr6 enb vss vss vdd vdd x6 sky130_fd_sc_hd__or2_1
xgatex7 xr7 enb vss vss vdd vdd x7 sky130_fd_sc_hd__or2_1
xgatef0 f0 en vss vss vdd vdd fr0 sky130_fd_sc_hd__and2_1
xgatef1 f1 en vss vss vdd vdd fr1 sky130_fd_sc_hd__and2_1
xgatef2 f2 en vss vss vdd vdd fr2 sky130_fd_sc_hd__and2_1
xgatef3 f3 en vss vss vdd vdd fr3 sky130_fd_sc_hd__and2_1
xgatef4 f4 enb vss vss vdd vdd fr4 sky130_fd_sc_hd__or2_1
xgatef5 f5 enb vss vss vdd vdd fr5 sky130_fd_sc_hd__or2_1
xgatef6 f6 enb vss vss vdd vdd fr6 sky130_fd_sc_hd__or2_1
xgatef7 f7 enb vss vss vdd vdd fr7 sky130_fd_sc_hd__or2_1
.ends
