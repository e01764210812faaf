adc_tone: converter with the coarse bits held at code 15, a -6 dBFS tone near 100 kHz, 1024 clocks read

* scripts/tone_bench.py runs this deck at four tone phases and sets tone_phase, in degrees
.include spice/integrator.spice
.include spice/nipringadc.spice

* schedule. the reset is released after one clock and the loop closed 50 clocks before the 1024
* read ones, from 1.6 to 22.08 us, over which the tone makes exactly two cycles
.param tclk=20n trelease=20n tclose=0.6u
.param atone=0.125 ftone={2/(1024*tclk)}
.param cb4v=0 cb3v=1 cb2v=1 cb1v=1 cb0v=1

* supply and reference at their values from the operating point. a ramp from zero would leave the
* main-dac gate line charging for 2 us, into the read clocks, so the post script checks instead
* that the line stays at its operating-point value
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vbench vddb 0 {vdd}
vref_src vref_in 0 0.9
rref vref_in vref 1k

* clock, 100 ps edges through a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n {tclk})
xbclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_2

* input: 0.25 V peak differential around 0.9 V from the start, through 50 ohm
vinp inp_src 0 sin(0.9 {atone} {ftone} 0 0 {tone_phase})
vinn inn_src 0 sin(0.9 {-atone} {ftone} 0 0 {tone_phase})
rinp inp_src inp 50
rinn inn_src inn 50

* reset released and loop closed through kit buffers
* the coarse bits are static, so a source resistance holds them
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
vloop loop_src 0 pwl(0 0 {tclose} 0 {tclose+200p} {vdd})
vcb4 cb4_src 0 {cb4v*vdd}
vcb3 cb3_src 0 {cb3v*vdd}
vcb2 cb2_src 0 {cb2v*vdd}
vcb1 cb1_src 0 {cb1v*vdd}
vcb0 cb0_src 0 {cb0v*vdd}
xbrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
xbloop loop_src 0 0 vddb vddb loop_en sky130_fd_sc_hd__buf_1
rcb4 cb4_src cb4 1k
rcb3 cb3_src cb3 1k
rcb2 cb2_src cb2 1k
rcb1 cb1_src cb1 1k
rcb0 cb0_src cb0 1k

xadc vdd 0 inp inn vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ loop_en cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 f5 f6 f7 nipringadc

* next-stage gates on the output and frequency words
xld0 d0 0 0 vddb vddb dn0 sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vddb vddb dn1 sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vddb vddb dn2 sky130_fd_sc_hd__inv_1
xld3 d3 0 0 vddb vddb dn3 sky130_fd_sc_hd__inv_1
xld4 d4 0 0 vddb vddb dn4 sky130_fd_sc_hd__inv_1
xld5 d5 0 0 vddb vddb dn5 sky130_fd_sc_hd__inv_1
xld6 d6 0 0 vddb vddb dn6 sky130_fd_sc_hd__inv_1
xld7 d7 0 0 vddb vddb dn7 sky130_fd_sc_hd__inv_1
xlf0 f0 0 0 vddb vddb fn0 sky130_fd_sc_hd__inv_1
xlf1 f1 0 0 vddb vddb fn1 sky130_fd_sc_hd__inv_1
xlf2 f2 0 0 vddb vddb fn2 sky130_fd_sc_hd__inv_1
xlf3 f3 0 0 vddb vddb fn3 sky130_fd_sc_hd__inv_1
xlf4 f4 0 0 vddb vddb fn4 sky130_fd_sc_hd__inv_1
xlf5 f5 0 0 vddb vddb fn5 sky130_fd_sc_hd__inv_1
xlf6 f6 0 0 vddb vddb fn6 sky130_fd_sc_hd__inv_1
xlf7 f7 0 0 vddb vddb fn7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* the solver settings of adc_fixed
option klu reltol=3e-3
save d0 d1 d2 d3 d4 d5 d6 d7 inp inn xadc.xdac.ng
* the last word is read at 22.061 us
tran 1n 22.1u

set wr_singlescale
set wr_vecnames
wrdata tone_codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp) v(inn) v(xadc.xdac.ng)
rusage trantime
.endc
.end
