summer_minor: summer transconductance, drive bound and transfer, nrz and rz minor-dac units, into the vco tune inputs

* supply and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate

* bias cell, the summer, minor-dac and vco outputs into their cells, the rest into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6

* integrator outputs around 0.9 v, moved by alter for the operating points
* the transfer is a slow transient ramp over the ota's whole swing, because a .dc sweep under
* signoff's ngbehavior=hsa starts gmin stepping at every point and takes minutes at 100 c
vinput_p inp 0 dc 0.9 pwl(0 {1.9 - vdd} 20u {vdd - 0.1})
vinput_n inn 0 dc 0.9 pwl(0 {vdd - 0.1} 20u {1.9 - vdd})
vloop loop_src 0 {vdd}
rloop loop_src loop_en 1k

xsum vdd 0 inp inn sum_p sum_n ib_sum loop_en summer
vsum_p sum_p tune_p 0
vsum_n sum_n tune_n 0

* nrz minor dac at 11110000; rz minor dac at 11110000 with the clock low, so its pulse is on
xnrz vdd 0 0 0 vdd vdd vdd vdd 0 0 0 0 nrz_p nrz_n ib_m2 dac_minor
vnrz_p nrz_p tune_p 0
vnrz_n nrz_n tune_n 0
xrz vdd 0 0 vdd vdd vdd vdd vdd 0 0 0 0 rz_p rz_n ib_m0 dac_minor
vrz_p rz_p tune_p 0
vrz_n rz_n tune_n 0

* vco tune inputs as the load, ring held by its enable at code 16
renable 0 en 1k
rcode0 0 cb0 1k
rcode1 0 cb1 1k
rcode2 0 cb2 1k
rcode3 0 cb3 1k
rcode4 vdd cb4 1k
xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
cw_tune_p tune_p 0 25f ; wire estimate
cw_tune_n tune_n 0 25f ; wire estimate

.control
set num_threads=1
op
let nrz = abs(i(vnrz_p) + i(vnrz_n))/8
let rz = abs(i(vrz_p) + i(vrz_n))/8
echo "im2_a = $&nrz"
echo "im0_a = $&rz"
let supply_level = v(supply_src)
setplot const
let swing = 2*(op1.supply_level - 1.0)
let low = 0.9 - swing/2
let high = 0.9 + swing/2
alter vinput_p dc = 0.875
alter vinput_n dc = 0.925
op
echo "summer_point = -0.05 $&i(vsum_p) $&i(vsum_n)"
alter vinput_p dc = 0.925
alter vinput_n dc = 0.875
op
echo "summer_point = 0.05 $&i(vsum_p) $&i(vsum_n)"
alter vinput_p dc = $&const.low
alter vinput_n dc = $&const.high
op
echo "summer_point = -$&const.swing $&i(vsum_p) $&i(vsum_n)"
alter vinput_p dc = $&const.high
alter vinput_n dc = $&const.low
op
echo "summer_point = $&const.swing $&i(vsum_p) $&i(vsum_n)"
tran 20n 20u
set wr_singlescale
set wr_vecnames
wrdata summer_minor.dat v(inp) v(inn) i(vsum_p) i(vsum_n)
.endc
