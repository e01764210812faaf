samplers: input levels of eight quantizer samplers after a clear low and after a clear high decision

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

* each test clock follows a clock driven 400 mv the other way, as in lock, where the phase
* advances about four steps a clock: a rising threshold is met after a clear low decision, a
* falling one after a clear high decision. near its threshold a sampler's decision depends on
* its history, so a plain ramp would not give these levels.
* clocks 4j and 4j + 2 force low and high, and clocks 4j + 1 and 4j + 3 test -140 + 40 j mv.
* both resistors of a pair hang on one source, so their mismatch sets no offset here.
vtest_p test_p 0 pwl(0 0.7000 15n 0.7000 16n 0.8300 35n 0.8300 36n 1.1000 55n 1.1000 56n 0.8300 75n 0.8300 76n 0.7000
+ 95n 0.7000 96n 0.8500 115n 0.8500 116n 1.1000 135n 1.1000 136n 0.8500 155n 0.8500 156n 0.7000
+ 175n 0.7000 176n 0.8700 195n 0.8700 196n 1.1000 215n 1.1000 216n 0.8700 235n 0.8700 236n 0.7000
+ 255n 0.7000 256n 0.8900 275n 0.8900 276n 1.1000 295n 1.1000 296n 0.8900 315n 0.8900 316n 0.7000
+ 335n 0.7000 336n 0.9100 355n 0.9100 356n 1.1000 375n 1.1000 376n 0.9100 395n 0.9100 396n 0.7000
+ 415n 0.7000 416n 0.9300 435n 0.9300 436n 1.1000 455n 1.1000 456n 0.9300 475n 0.9300 476n 0.7000
+ 495n 0.7000 496n 0.9500 515n 0.9500 516n 1.1000 535n 1.1000 536n 0.9500 555n 0.9500 556n 0.7000
+ 575n 0.7000 576n 0.9700 595n 0.9700 596n 1.1000 615n 1.1000 616n 0.9700
+ )
vtest_n test_n 0 pwl(0 1.1000 15n 1.1000 16n 0.9700 35n 0.9700 36n 0.7000 55n 0.7000 56n 0.9700 75n 0.9700 76n 1.1000
+ 95n 1.1000 96n 0.9500 115n 0.9500 116n 0.7000 135n 0.7000 136n 0.9500 155n 0.9500 156n 1.1000
+ 175n 1.1000 176n 0.9300 195n 0.9300 196n 0.7000 215n 0.7000 216n 0.9300 235n 0.9300 236n 1.1000
+ 255n 1.1000 256n 0.9100 275n 0.9100 276n 0.7000 295n 0.7000 296n 0.9100 315n 0.9100 316n 1.1000
+ 335n 1.1000 336n 0.8900 355n 0.8900 356n 0.7000 375n 0.7000 376n 0.8900 395n 0.8900 396n 1.1000
+ 415n 1.1000 416n 0.8700 435n 0.8700 436n 0.7000 455n 0.7000 456n 0.8700 475n 0.8700 476n 1.1000
+ 495n 1.1000 496n 0.8500 515n 0.8500 516n 0.7000 535n 0.7000 536n 0.8500 555n 0.8500 556n 1.1000
+ 575n 1.1000 576n 0.8300 595n 0.8300 596n 0.7000 615n 0.7000 616n 0.8300
+ )
.subckt sampler_input vdd vss clk source_p source_n q qb
xra source_p inp vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrb source_p inp vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrc source_n inn vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrd source_n inn vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xsample vdd vss clk inp inn q qb quantizer_sampler
cq q vss 10f ; wire and the bit's gates, estimate
cqb qb vss 10f ; wire and the bit's gates, estimate
.ends
xtest0 vdd 0 clks test_p test_n q0 qb0 sampler_input
xtest1 vdd 0 clks test_p test_n q1 qb1 sampler_input
xtest2 vdd 0 clks test_p test_n q2 qb2 sampler_input
xtest3 vdd 0 clks test_p test_n q3 qb3 sampler_input
xtest4 vdd 0 clks test_p test_n q4 qb4 sampler_input
xtest5 vdd 0 clks test_p test_n q5 qb5 sampler_input
xtest6 vdd 0 clks test_p test_n q6 qb6 sampler_input
xtest7 vdd 0 clks test_p test_n q7 qb7 sampler_input

.control
set num_threads=1
save v(clk) v(test_p) v(test_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.5n 640n
set wr_singlescale
set wr_vecnames
wrdata samplers.dat v(clk) v(test_p) v(test_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
