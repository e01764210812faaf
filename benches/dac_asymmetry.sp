dac_asymmetry: main-dac pulse asymmetry, each unit through a rising and a falling transition

* supplies, reference and clock
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
vclock clock_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50
cw_vref vref 0 20f ; wire estimate

* bias cell, so that the unit current follows the resistor corner like rin
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_sum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10
cw_ib_dacn ib_dacn 0 10f ; wire estimate
cw_ib_dacp ib_dacp 0 10f ; wire estimate

* unit patterns, x changing 3 ns after the rising clock edge
* units 0 to 3 rest at 0 and units 4 to 7 at 1. unit k leaves its rest state for two clocks
* from clock 3 + 3k, so the middle clock gives its held current. from clock 27 every unit
* toggles each clock as at zero input, except in clocks 28 and 33. scripts/dac_asymmetry.py
* reads the currents on the same schedule.
vx0 x_src0 0 pwl(0 0 68n 0 68.1n {vdd} 108n {vdd} 108.1n 0 548n 0 548.1n {vdd} 588n {vdd} 588.1n 0 608n 0 608.1n {vdd} 628n {vdd} 628.1n 0 648n 0 648.1n {vdd})
vx1 x_src1 0 pwl(0 0 128n 0 128.1n {vdd} 168n {vdd} 168.1n 0 548n 0 548.1n {vdd} 588n {vdd} 588.1n 0 608n 0 608.1n {vdd} 628n {vdd} 628.1n 0 648n 0 648.1n {vdd})
vx2 x_src2 0 pwl(0 0 188n 0 188.1n {vdd} 228n {vdd} 228.1n 0 548n 0 548.1n {vdd} 588n {vdd} 588.1n 0 608n 0 608.1n {vdd} 628n {vdd} 628.1n 0 648n 0 648.1n {vdd})
vx3 x_src3 0 pwl(0 0 248n 0 248.1n {vdd} 288n {vdd} 288.1n 0 548n 0 548.1n {vdd} 588n {vdd} 588.1n 0 608n 0 608.1n {vdd} 628n {vdd} 628.1n 0 648n 0 648.1n {vdd})
vx4 x_src4 0 pwl(0 {vdd} 308n {vdd} 308.1n 0 348n 0 348.1n {vdd} 548n {vdd} 548.1n 0 588n 0 588.1n {vdd} 608n {vdd} 608.1n 0 628n 0 628.1n {vdd} 648n {vdd} 648.1n 0)
vx5 x_src5 0 pwl(0 {vdd} 368n {vdd} 368.1n 0 408n 0 408.1n {vdd} 548n {vdd} 548.1n 0 588n 0 588.1n {vdd} 608n {vdd} 608.1n 0 628n 0 628.1n {vdd} 648n {vdd} 648.1n 0)
vx6 x_src6 0 pwl(0 {vdd} 428n {vdd} 428.1n 0 468n 0 468.1n {vdd} 548n {vdd} 548.1n 0 588n 0 588.1n {vdd} 608n {vdd} 608.1n 0 628n 0 628.1n {vdd} 648n {vdd} 648.1n 0)
vx7 x_src7 0 pwl(0 {vdd} 488n {vdd} 488.1n 0 528n 0 528.1n {vdd} 548n {vdd} 548.1n 0 588n 0 588.1n {vdd} 608n {vdd} 608.1n 0 628n 0 628.1n {vdd} 648n {vdd} 648.1n 0)
rx0 x_src0 x0 1k
rx1 x_src1 x1 1k
rx2 x_src2 x2 1k
rx3 x_src3 x3 1k
rx4 x_src4 x4 1k
rx5 x_src5 x5 1k
rx6 x_src6 x6 1k
rx7 x_src7 x7 1k

xdac vdd 0 clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main

* virtual grounds held at 0.9 v, as the integrator holds them
vholdp holdp 0 0.9
rholdp holdp vgp 1
vholdn holdn 0 0.9
rholdn holdn vgn 1
cw_vgp vgp 0 20f ; wire estimate
cw_vgn vgn 0 20f ; wire estimate

* minor-dac inputs and wire on the output word
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f

.control
set num_threads=1
save i(vholdp) i(vholdn)
* gear, because trapezoidal integration rings on the stiff held nodes and spoils the plateaus.
* trtol and reltol are tightened because the default tolerances read the asymmetry 35% low.
* these settings stay within 1% of a run with 5 ps fixed steps.
option method=gear trtol=0.3 reltol=1e-4
tran 1n 688n
set wr_singlescale
set wr_vecnames
wrdata dac_currents.dat i(vholdp) i(vholdn)
.endc
.end
