* nipringadc top level

.subckt nipringadc vdd vss inp inn vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ loop_en cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 f5 f6 f7

* clock and enable buffers
xclkbuf clk vss vss vdd vdd clkq sky130_fd_sc_hd__clkbuf_4
xenbuf rst_n vss vss vdd vdd en sky130_fd_sc_hd__buf_1

* reference currents
xbias vdd vss vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias

* first integrator
xint vdd vss inp inn vgp vgn outp outn vref ib_ota loop_en integrator

* summing transconductor into the vco tune nodes; its tail current bounds the drive
xsum vdd vss outp outn tune_p tune_n ib_sum loop_en summer

* ring vco and quantizer
xvco vdd vss en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
xquant vdd vss clkq loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 quantizer

* feedback dacs
xdac vdd vss clkq x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main
xnrz vdd vss clkq vss d0 d1 d2 d3 d4 d5 d6 d7 tune_p tune_n ib_m2 dac_minor
xrz vdd vss clkq vdd fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 tune_p tune_n ib_m0 dac_minor

* wire estimates
cw_clkq clkq vss 30f
cw_vgp vgp vss 20f
cw_vgn vgn vss 20f
cw_tune_p tune_p vss 25f
cw_tune_n tune_n vss 25f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_x0 x0 vss 5f
cw_x1 x1 vss 5f
cw_x2 x2 vss 5f
cw_x3 x3 vss 5f
cw_x4 x4 vss 5f
cw_x5 x5 vss 5f
cw_x6 x6 vss 5f
cw_x7 x7 vss 5f
cw_d0 d0 vss 10f
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_d3 d3 vss 10f
cw_d4 d4 vss 10f
cw_d5 d5 vss 10f
cw_d6 d6 vss 10f
cw_d7 d7 vss 10f
cw_ib_ota ib_ota vss 10f
cw_ib_dacn ib_dacn vss 10f
cw_ib_dacp ib_dacp vss 10f
cw_ib_vco ib_vco vss 10f
cw_ib_m2 ib_m2 vss 10f
cw_ib_m0 ib_m0 vss 10f
cw_ib_sum ib_sum vss 10f
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_ph3 ph3 vss 5f
cw_ph4 ph4 vss 5f
cw_ph5 ph5 vss 5f
cw_ph6 ph6 vss 5f
cw_ph7 ph7 vss 5f

.ends nipringadc
