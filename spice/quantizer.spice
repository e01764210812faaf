* ring phase quantizer

.subckt quantizer_sampler vdd vss clk inp inn q qb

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

.subckt quantizer_flop vdd vss clk clkb d q qb

* clocked-inverter master and slave
* clk and clkb overlap for an inverter delay at each edge. every stage inverts and only like
* clock devices conduct together while the two cross, so no data can race through the pair.
* both storage nodes are dynamic for half a clock (10 ns), so the flop needs a running clock.
xmmastpd mastpd d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; stacked pairs, one gate load each
xmmastpc masterb clk mastpd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmmastnc masterb clkb mastnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmastnd mastnd d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmslavpd slavpd masterb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmslavpc slave clkb slavpd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmslavnc slave clk slavnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmslavnd slavnd masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs
xmqbn qb slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; kit x1 drive, up to four muxes and 15 fF
xmqbp qb slave vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmqp q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt quantizer_bit_low vdd vss clk clkb q qb ref refb enb x f fr

* phase error, xrb = q xnor ref
xmxrefn q ref xrb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, two gates to charge
xmxrefp q refb xrb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxrefbn qb refb xrb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxrefbp qb ref xrb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* x held low while the loop is open
xmxn x xrb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; kit nor2_1, retiming flop and 5 fF
xmxenn x enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmxenp xtop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp x xrb xtop vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* previous sample
xprev vdd vss clk clkb q p pb quantizer_flop

* frequency, fb = q xnor p
xmfpn q p fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, four gates to charge
xmfpp q pb fb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfpbn qb pb fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfpbp qb p fb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn f fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 10 fF port load
xmfp f fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fr held low while the loop is open
xmfrn fr fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; kit nor2_1, minor dac inputs
xmfrenn fr enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmfrenp frtop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfrp fr fb frtop vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt quantizer_bit_high vdd vss clk clkb q qb ref refb en x f fr

* phase error, xrb = q xnor ref
xmxrefn q ref xrb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, two gates to charge
xmxrefp q refb xrb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxrefbn qb refb xrb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxrefbp qb ref xrb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* x held high while the loop is open
xmxn x xrb xbot vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; kit nand2_1, retiming flop and 5 fF
xmxenn xbot en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmxenp x en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp x xrb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* previous sample
xprev vdd vss clk clkb q p pb quantizer_flop

* frequency, fb = q xnor p
xmfpn q p fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, four gates to charge
xmfpp q pb fb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfpbn qb pb fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfpbp qb p fb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn f fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 10 fF port load
xmfp f fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fr held high while the loop is open
xmfrn fr fb frbot vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; kit nand2_1, minor dac inputs
xmfrenn frbot en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmfrenp fr en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfrp fr fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt quantizer vdd vss clk loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7

* sampler clock
xmclksan clksb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sizes of the kit clkbuf_4, which set the sampling instant
xmclksap clksb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclksbn clks clksb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 ; four kit fingers, one 1.68 um device is 40 ps slower at ff
xmclksbp clks clksb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
cclks clks vss 30f ; wire estimate

* flop clocks
* clkf must rise well before the samplers resolve, because the previous-sample masters
* shut on it and their data are the sampler outputs
xmclkfan clkfb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 20 clocked devices, 20 fF and the clkf driver
xmclkfap clkfb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclkfbn clkf clkfb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; clkbuf_4 strength, 20 clocked devices and 20 fF
xmclkfbp clkf clkfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclkf clkf vss 20f ; wire estimate
cclkfb clkfb vss 20f ; wire estimate

* phase edge duration
* the vco's own output edges last about half a phase step, so the averages below sat at
* 0.9 v between edges and their crossing, set by the slow ends of the edges, came up to
* 7 degrees early depending on the corner. these loads stretch every edge to about two
* phase steps, where an equal-weight average lags by about 3 degrees at every corner.
xcedge0 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62 ; 270 ff, edges near 20 ns at 35 ua
xcedge1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge3 ph3 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge4 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge5 ph5 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge6 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge7 ph7 vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62

* interpolated phases
* each interpolating sampler compares the average of two neighbouring phases
* with the average of their complements. the two cross at 0.9 v between
* the edges, whereas ph[k] and ph[k+5] meet only at a rail.
* the earlier phase is weighted 0.56, which cancels the lag of the stretched edges.
xravg0a ph0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=43.97 ; 44.6 kohm, weight 0.56
xravg0b ph1 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=56.21 ; 56.8 kohm, weight 0.44, 25 kohm in parallel
xravg0c ph4 mid0b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg0d ph5 mid0b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg1a ph1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg1b ph2 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg1c ph5 mid1b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg1d ph6 mid1b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg2a ph2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg2b ph3 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg2c ph6 mid2b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg2d ph7 mid2b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg3a ph3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg3b ph4 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xravg3c ph7 mid3b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xravg3d ph0 mid3b vss sky130_fd_pr__res_high_po w=0.35 l=56.21

* direct phases
* the same pair of resistors in front of every direct sampler, so that all eight
* samplers see one source resistance, poly capacitance and kickback
xrdirect0a ph0 direct0 vss sky130_fd_pr__res_high_po w=0.35 l=43.97 ; copies of the averaging pair
xrdirect0b ph0 direct0 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect0c ph4 direct0b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect0d ph4 direct0b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect1a ph1 direct1 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect1b ph1 direct1 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect1c ph5 direct1b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect1d ph5 direct1b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect2a ph2 direct2 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect2b ph2 direct2 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect2c ph6 direct2b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect2d ph6 direct2b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect3a ph3 direct3 vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect3b ph3 direct3 vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect3c ph7 direct3b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect3d ph7 direct3b vss sky130_fd_pr__res_high_po w=0.35 l=56.21

* samplers, thresholds every 22.5 degrees in bit order
xsample0 vdd vss clks direct0 direct0b q0 qb0 quantizer_sampler
xsample1 vdd vss clks mid0 mid0b q1 qb1 quantizer_sampler
xsample2 vdd vss clks direct1 direct1b q2 qb2 quantizer_sampler
xsample3 vdd vss clks mid1 mid1b q3 qb3 quantizer_sampler
xsample4 vdd vss clks direct2 direct2b q4 qb4 quantizer_sampler
xsample5 vdd vss clks mid2 mid2b q5 qb5 quantizer_sampler
xsample6 vdd vss clks direct3 direct3b q6 qb6 quantizer_sampler
xsample7 vdd vss clks mid3 mid3b q7 qb7 quantizer_sampler
cq0 q0 vss 5f ; wire estimate
cq1 q1 vss 5f ; wire estimate
cq2 q2 vss 5f ; wire estimate
cq3 q3 vss 5f ; wire estimate
cq4 q4 vss 5f ; wire estimate
cq5 q5 vss 5f ; wire estimate
cq6 q6 vss 5f ; wire estimate
cq7 q7 vss 5f ; wire estimate
cqb0 qb0 vss 5f ; wire estimate
cqb1 qb1 vss 5f ; wire estimate
cqb2 qb2 vss 5f ; wire estimate
cqb3 qb3 vss 5f ; wire estimate
cqb4 qb4 vss 5f ; wire estimate
cqb5 qb5 vss 5f ; wire estimate
cqb6 qb6 vss 5f ; wire estimate
cqb7 qb7 vss 5f ; wire estimate

* fs/4 reference, a two-stage johnson counter
* all four states of the counter lie on its cycle, so it needs no reset
xrefa vdd vss clkf clkfb rbn ra ran quantizer_flop
xrefb vdd vss clkf clkfb ra rb rbn quantizer_flop
cra ra vss 15f ; wire estimate, four muxes
cran ran vss 15f ; wire estimate, four muxes
crb rb vss 15f ; wire estimate
crbn rbn vss 15f ; wire estimate

* loop enable
xmenbn enb loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; eight gates and 10 fF, not timed
xmenbp enb loop_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmenp en enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cen en vss 10f ; wire estimate
cenb enb vss 10f ; wire estimate

* output bits, 11110000 while the loop is open
xbit0 vdd vss clkf clkfb q0 qb0 ra ran enb x0 f0 fr0 quantizer_bit_low
xbit1 vdd vss clkf clkfb q1 qb1 rb rbn enb x1 f1 fr1 quantizer_bit_low
xbit2 vdd vss clkf clkfb q2 qb2 rb rbn enb x2 f2 fr2 quantizer_bit_low
xbit3 vdd vss clkf clkfb q3 qb3 rb rbn enb x3 f3 fr3 quantizer_bit_low
xbit4 vdd vss clkf clkfb q4 qb4 rb rbn en x4 f4 fr4 quantizer_bit_high
xbit5 vdd vss clkf clkfb q5 qb5 ran ra en x5 f5 fr5 quantizer_bit_high
xbit6 vdd vss clkf clkfb q6 qb6 ran ra en x6 f6 fr6 quantizer_bit_high
xbit7 vdd vss clkf clkfb q7 qb7 ran ra en x7 f7 fr7 quantizer_bit_high
.ends
