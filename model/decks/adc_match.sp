adc_match: converter with the coarse bits held, closed at 0 V, then +0.25 V, 0 V and -0.25 V in lock

* the bench's include sets match_code and the schedule (tclose, tstep1, tstep2, tstep3, tstop)

* supply, reference and clock at their values from the operating point
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vref_src vref_in 0 0.9
rref vref_in vref 1k
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* input steps of 10 ns through 50 ohm around 0.9 V
vinp inp_src 0 pwl(0 0.9 {tstep1} 0.9 {tstep1+10n} 1.025 {tstep2} 1.025 {tstep2+10n} 0.9
+ {tstep3} 0.9 {tstep3+10n} 0.775)
vinn inn_src 0 pwl(0 0.9 {tstep1} 0.9 {tstep1+10n} 0.775 {tstep2} 0.775 {tstep2+10n} 0.9
+ {tstep3} 0.9 {tstep3+10n} 1.025)
rinp inp_src inp 50
rinn inn_src inn 50

* reset held through the operating point and released at 20 ns, loop closed at tclose
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
vloop loop_src 0 pwl(0 0 {tclose} 0 {tclose+200p} {vdd})
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbloop loop_src 0 0 vdd vdd loop_en sky130_fd_sc_hd__buf_1

* coarse code of the vco-alone search
.param cb0v={match_code - 2*floor(match_code/2)}
.param cb1v={floor(match_code/2) - 2*floor(match_code/4)}
.param cb2v={floor(match_code/4) - 2*floor(match_code/8)}
.param cb3v={floor(match_code/8) - 2*floor(match_code/16)}
.param cb4v={floor(match_code/16) - 2*floor(match_code/32)}
vcb4 cb4_src 0 {cb4v*vdd}
vcb3 cb3_src 0 {cb3v*vdd}
vcb2 cb2_src 0 {cb2v*vdd}
vcb1 cb1_src 0 {cb1v*vdd}
vcb0 cb0_src 0 {cb0v*vdd}
rcb4 cb4_src cb4 1k
rcb3 cb3_src cb3 1k
rcb2 cb2_src cb2 1k
rcb1 cb1_src cb1 1k
rcb0 cb0_src cb0 1k

xadc vdd 0 inp inn vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ loop_en cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 f5 f6 f7 nipringadc

* next-stage load on the output word
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cf0 f0 0 10f
cf1 f1 0 10f
cf2 f2 0 10f
cf3 f3 0 10f
cf4 f4 0 10f
cf5 f5 0 10f
cf6 f6 0 10f
cf7 f7 0 10f

.control
set num_threads=1
* the solver settings of adc_fixed
option klu reltol=3e-3
save d0 d1 d2 d3 d4 d5 d6 d7 inp inn xadc.xdac.ng
* the operating point holds the main-dac gate line at its value, which a supply ramp takes 2 us to reach
tran 1n $&tstop
set wr_singlescale
set wr_vecnames
wrdata match_codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp) v(inn) v(xadc.xdac.ng)
rusage trantime
.endc
