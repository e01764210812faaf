samplers: input offsets of eight quantizer samplers on a differential ramp

* supply
vsupply vdd 0 {vdd}

* clock as in quant_sweep, through a copy of the quantizer's sampler buffer
vclock clock_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clock_src clk 50
xmclksan clksb clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmclksap clksb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclksbn clks clksb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
xmclksbp clks clksb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
cclks clks 0 30f ; wire estimate

* differential ramp from -80 to +80 mv about 0.9 v over twelve clocks and back over twelve more,
* each input through the quantizer's resistor pair
* near its threshold a sampler's decision depends on its history, so the bench takes the first flip
* of the rising ramp, where the last decision was low as before a rising threshold in lock, and the
* first flip of the falling ramp for a falling threshold.
* both resistors of a pair hang on one source, so their mismatch sets no offset here.
vramp_p ramp_p 0 pwl(0 0.86 5n 0.86 225n 0.94 245n 0.94 465n 0.86)
vramp_n ramp_n 0 pwl(0 0.94 5n 0.94 225n 0.86 245n 0.86 465n 0.94)
.subckt sampler_input vdd vss clk source_p source_n q qb
xra source_p inp vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrb source_p inp vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrc source_n inn vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrd source_n inn vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xsample vdd vss clk inp inn q qb quantizer_sampler
cq q vss 10f ; wire and the bit's gates, estimate
cqb qb vss 10f ; wire and the bit's gates, estimate
.ends
xramp0 vdd 0 clks ramp_p ramp_n q0 qb0 sampler_input
xramp1 vdd 0 clks ramp_p ramp_n q1 qb1 sampler_input
xramp2 vdd 0 clks ramp_p ramp_n q2 qb2 sampler_input
xramp3 vdd 0 clks ramp_p ramp_n q3 qb3 sampler_input
xramp4 vdd 0 clks ramp_p ramp_n q4 qb4 sampler_input
xramp5 vdd 0 clks ramp_p ramp_n q5 qb5 sampler_input
xramp6 vdd 0 clks ramp_p ramp_n q6 qb6 sampler_input
xramp7 vdd 0 clks ramp_p ramp_n q7 qb7 sampler_input

.control
set num_threads=1
save v(clk) v(ramp_p) v(ramp_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.5n 490n
set wr_singlescale
set wr_vecnames
wrdata samplers.dat v(clk) v(ramp_p) v(ramp_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
