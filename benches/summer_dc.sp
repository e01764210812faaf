summer_dc: summer transfer, tail saturation margin and drive bound into the vco tune inputs

* supply and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate

* bias cell, the minor-dac and vco outputs into their cells, the rest into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
cw_ib_sum ib_sum 0 10f ; wire estimate
cw_ib_m2 ib_m2 0 10f ; wire estimate
cw_ib_vco ib_vco 0 10f ; wire estimate

* integrator outputs, 0.9 v common mode, through the ota's output resistance
* each input reaches 0.1 v inside vdd at the top of the ramp and as far below 0.9 v at the
* bottom, inside the range the ota output stage reaches at every corner (0.12 to 1.68 v at
* ss -20 c). the sweep is a slow transient ramp, because a .dc sweep under signoff's
* ngbehavior=hsa starts gmin stepping at every point and takes minutes at 100 c.
vinput_p inp_src 0 pwl(0 0.9 1u 0.9 5u {1.9 - vdd} 25u {vdd - 0.1})
einput_n inn_src 0 vol='1.8 - v(inp_src)'
rinput_p inp_src inp 100
rinput_n inn_src inn 100
vloop loop_src 0 {vdd}
rloop loop_src loop_en 1k
cw_inp inp 0 20f ; wire estimate
cw_inn inn 0 20f ; wire estimate

xsum vdd 0 inp inn sum_p sum_n ib_sum loop_en summer
vsum_p sum_p tune_p 0
vsum_n sum_n tune_n 0

* nrz minor dac held at 11110000 as during the search, its units measured through the meters
xnrz vdd 0 0 0 vdd vdd vdd vdd 0 0 0 0 dac_p dac_n ib_m2 dac_minor
vdac_p dac_p tune_p 0
vdac_n dac_n tune_n 0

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
save all @m.xsum.xmtailp.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xmtailp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsum.xmtailn.msky130_fd_pr__pfet_01v8[vds] @m.xsum.xmtailn.msky130_fd_pr__pfet_01v8[vdsat]
op
let unit_pair = abs(i(vdac_p) + i(vdac_n))/4
echo "note: tune nodes $&v(tune_p) $&v(tune_n) v, summer common mode $&i(vsum_p) $&i(vsum_n) a"
setplot const
let unit_pair = op1.unit_pair
tran 20n 25u

* tail margin from the kit model's own saturation voltage, over +-0.6 v and over the whole ramp
let sweep = time ge 5u
let difference = v(inp) - v(inn)
let drive = i(vsum_p) - i(vsum_n)
let margin_p = abs(@m.xsum.xmtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xmtailp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = abs(@m.xsum.xmtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xmtailn.msky130_fd_pr__pfet_01v8[vdsat])
let swing = sweep and (abs(difference) le 0.6)
let least = vector(2)
let least[0] = vecmin(margin_p*swing + 10*(1 - swing))
let least[1] = vecmin(margin_n*swing + 10*(1 - swing))
let tail_margin_mv = 1000*vecmin(least)
let least[0] = vecmin(margin_p*sweep + 10*(1 - sweep))
let least[1] = vecmin(margin_n*sweep + 10*(1 - sweep))
let full_margin_mv = 1000*vecmin(least)

* drive bound in units of k2, two nrz units of this corner
let drive_bound_k2 = vecmax(abs(drive*sweep))/const.unit_pair
let drive_high = vecmax(drive*sweep)/const.unit_pair
let drive_low = -vecmin(drive*sweep)/const.unit_pair

* transconductance at zero input, on the rising part of the ramp
meas tran drive_minus find drive when difference=-0.05 td=5u
meas tran drive_plus find drive when difference=0.05 td=5u
let gsum_ua_per_v = (drive_plus - drive_minus)/0.1*1e6
let unit_pair_ua = const.unit_pair*1e6

echo "note: 2 im2 $&unit_pair_ua ua, drive $&drive_low k2 down and $&drive_high k2 up, tail margin over the whole ramp $&full_margin_mv mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "drive_bound_k2 = $&drive_bound_k2"
echo "gsum_ua_per_v = $&gsum_ua_per_v"
.endc
.end
