search_leak: input-dependent tune current during the coarse search, loop open
.include spice/integrator.spice

* supply, reference and loop enable held low as during the search
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
venable enable_src 0 0
renable enable_src loop_en 1k
cw_vref vref 0 20f ; wire estimate
cw_loop_en loop_en 0 10f ; wire estimate

* bias cell, the main-dac outputs into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
cw_ib_ota ib_ota 0 10f ; wire estimate
cw_ib_sum ib_sum 0 10f ; wire estimate
cw_ib_m2 ib_m2 0 10f ; wire estimate
cw_ib_vco ib_vco 0 10f ; wire estimate

* differential input around 0.9 v through 50 ohm
vinput_p inp_src 0 0.9
vinput_n inn_src 0 0.9
rinput_p inp_src inp 50
rinput_n inn_src inn 50
cw_inp inp 0 20f ; wire estimate
cw_inn inn 0 20f ; wire estimate

xint vdd 0 inp inn vgp vgn outp outn vref ib_ota loop_en integrator
cw_outp outp 0 20f ; wire estimate
cw_outn outn 0 20f ; wire estimate
xsum vdd 0 outp outn tune_p tune_n ib_sum loop_en summer

* nrz minor dac held at 11110000 as during the search
xnrz vdd 0 0 0 vdd vdd vdd vdd 0 0 0 0 tune_p tune_n ib_m2 dac_minor
cw_tune_p tune_p 0 25f ; wire estimate
cw_tune_n tune_n 0 25f ; wire estimate

* vco tune inputs through meters, ring held by its enable at code 16
vvco_p tune_p vco_p 0
vvco_n tune_n vco_n 0
rvco_enable 0 en 1k
rcode0 0 cb0 1k
rcode1 0 cb1 1k
rcode2 0 cb2 1k
rcode3 0 cb3 1k
rcode4 vdd cb4 1k
xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 vco_p vco_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

.control
set num_threads=1
let levels = vector(3)
let currents = vector(3)
let outputs = vector(3)
let difference = 0
let swing = 0
let levels[0] = -0.5
let levels[1] = 0
let levels[2] = 0.5
let index = 0
while index < 3
  let high = 0.9 + levels[index]/2
  let low = 0.9 - levels[index]/2
  alter vinput_p dc = $&high
  alter vinput_n dc = $&low
  op
  let const.difference = i(vvco_p) - i(vvco_n)
  let const.swing = v(outp) - v(outn)
  setplot const
  let currents[index] = difference
  let outputs[index] = swing
  destroy all
  let index = index + 1
end

* kvi 0.0244 per ua is the largest tune_kvi_per_ua that vco_tune printed over the nine
* corner points of the last whole signoff run
let kvi_per_ua = 0.0244
let shift_ua = (currents - currents[1])*1e6
let leak_pct = vecmax(abs(shift_ua))*kvi_per_ua*100
echo "note: ota outputs apart by $&outputs v at $&levels v"
echo "note: tune current difference less its zero-input value $&shift_ua ua"
echo "leak_pct = $&leak_pct"
.endc
.end
