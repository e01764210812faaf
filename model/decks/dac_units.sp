dac_units: main-dac unit currents, charge errors and retiming delay of this sample, input resistor and integrating capacitor

* supplies and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate

* bias cell, so that the unit currents carry its corner and mismatch
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_sum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10
cw_ib_dacn ib_dacn 0 10f ; wire estimate
cw_ib_dacp ib_dacp 0 10f ; wire estimate

* clock and unit inputs, timed as in dac_asymmetry: x changes 3 ns after the rising edge
* units 0 to 7 rise one a clock from clock 2, all stay up through clock 10, and fall in the
* reverse order from clock 11, so each unit rises and falls between the same two codes.
* the latches have no static state that the operating point can find, so the transient
* settles them in the first two clocks
vclock clock_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50
vx0 x_src0 0 pwl(0 0 48n 0 48.1n {vdd} 368n {vdd} 368.1n 0)
vx1 x_src1 0 pwl(0 0 68n 0 68.1n {vdd} 348n {vdd} 348.1n 0)
vx2 x_src2 0 pwl(0 0 88n 0 88.1n {vdd} 328n {vdd} 328.1n 0)
vx3 x_src3 0 pwl(0 0 108n 0 108.1n {vdd} 308n {vdd} 308.1n 0)
vx4 x_src4 0 pwl(0 0 128n 0 128.1n {vdd} 288n {vdd} 288.1n 0)
vx5 x_src5 0 pwl(0 0 148n 0 148.1n {vdd} 268n {vdd} 268.1n 0)
vx6 x_src6 0 pwl(0 0 168n 0 168.1n {vdd} 248n {vdd} 248.1n 0)
vx7 x_src7 0 pwl(0 0 188n 0 188.1n {vdd} 228n {vdd} 228.1n 0)
rx0 x_src0 x0 1k
rx1 x_src1 x1 1k
rx2 x_src2 x2 1k
rx3 x_src3 x3 1k
rx4 x_src4 x4 1k
rx5 x_src5 x5 1k
rx6 x_src6 x6 1k
rx7 x_src7 x7 1k

xdac vdd 0 clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main

* virtual grounds held at 0.9 v, output word loaded as in dac_asymmetry
vholdp holdp 0 0.9
rholdp holdp vgp 1
vholdn holdn 0 0.9
rholdn holdn vgn 1
cw_vgp vgp 0 20f ; wire estimate
cw_vgn vgn 0 20f ; wire estimate
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f

* one input resistor with 0.1 v across it, and one side of the integrating capacitor
vrtop rtop 0 1.0
vrbottom rbottom 0 0.9
xrin rtop rbottom 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
vcap cap_top 0 dc 0.9 ac 1
xcint1 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint2 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint3 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint4 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint5 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint6 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint7 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint8 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcint9 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.control
set num_threads=1
save i(vholdp) i(vholdn) i(vrtop) i(vcap)
op
let rin = 0.1/abs(i(vrtop))
echo "rin_ohm = $&rin"
ac lin 1 1meg 1meg
let cint = abs(i(vcap))/(2*pi*1e6)
echo "cint_f = $&cint"

* gear, because trapezoidal integration rings on the held nodes. the charge errors move by up
* to 2e-17 c against a run at trtol 0.3 and reltol 1e-4, and by up to 2.4e-16 c at the default
* tolerances, which is as large as the errors themselves
option method=gear trtol=1 reltol=3e-4 klu
tran 1n 386n
set wr_singlescale
set wr_vecnames
wrdata dac_units.dat i(vholdp) i(vholdn)
.endc
