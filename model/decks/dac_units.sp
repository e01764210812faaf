dac_units: main-dac unit currents of this sample, input resistor and integrating capacitor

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

* clock, and one more unit of x raised 3 ns after each rising edge from clock 2 on
* the latches of the units have no static state that the operating point can find, so a
* short transient settles them and each clock's held current is read between dac edges
vclock clock_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clock_src clk 50
vx0 x0 0 pwl(0 0 48n 0 48.1n {vdd})
vx1 x1 0 pwl(0 0 68n 0 68.1n {vdd})
vx2 x2 0 pwl(0 0 88n 0 88.1n {vdd})
vx3 x3 0 pwl(0 0 108n 0 108.1n {vdd})
vx4 x4 0 pwl(0 0 128n 0 128.1n {vdd})
vx5 x5 0 pwl(0 0 148n 0 148.1n {vdd})
vx6 x6 0 pwl(0 0 168n 0 168.1n {vdd})
vx7 x7 0 pwl(0 0 188n 0 188.1n {vdd})

xdac vdd 0 clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main

* virtual grounds held at 0.9 v
vholdp vgp 0 0.9
vholdn vgn 0 0.9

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

* a 50 ps step limit avoids a timestep collapse at the falling clock edges, as in dac_mc
tran 20p 215n 0 50p
meas tran level_p0 avg i(vholdp) from=40n to=55n
meas tran level_n0 avg i(vholdn) from=40n to=55n
meas tran level_p1 avg i(vholdp) from=60n to=75n
meas tran level_n1 avg i(vholdn) from=60n to=75n
meas tran level_p2 avg i(vholdp) from=80n to=95n
meas tran level_n2 avg i(vholdn) from=80n to=95n
meas tran level_p3 avg i(vholdp) from=100n to=115n
meas tran level_n3 avg i(vholdn) from=100n to=115n
meas tran level_p4 avg i(vholdp) from=120n to=135n
meas tran level_n4 avg i(vholdn) from=120n to=135n
meas tran level_p5 avg i(vholdp) from=140n to=155n
meas tran level_n5 avg i(vholdn) from=140n to=155n
meas tran level_p6 avg i(vholdp) from=160n to=175n
meas tran level_n6 avg i(vholdn) from=160n to=175n
meas tran level_p7 avg i(vholdp) from=180n to=195n
meas tran level_n7 avg i(vholdn) from=180n to=195n
meas tran level_p8 avg i(vholdp) from=200n to=215n
meas tran level_n8 avg i(vholdn) from=200n to=215n
echo "dac_level = 0 $&level_p0 $&level_n0"
echo "dac_level = 1 $&level_p1 $&level_n1"
echo "dac_level = 2 $&level_p2 $&level_n2"
echo "dac_level = 3 $&level_p3 $&level_n3"
echo "dac_level = 4 $&level_p4 $&level_n4"
echo "dac_level = 5 $&level_p5 $&level_n5"
echo "dac_level = 6 $&level_p6 $&level_n6"
echo "dac_level = 7 $&level_p7 $&level_n7"
echo "dac_level = 8 $&level_p8 $&level_n8"
.endc
