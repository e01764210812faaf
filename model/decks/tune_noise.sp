tune_noise: current noise into the vco's tune inputs from the summer, both minor dacs and the vco's own bias, by .noise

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

* summer inputs held at the common mode, so the ota's noise stays in front_noise
vinput_p inp 0 0.9
vinput_n inn 0 0.9
vloop loop_src 0 {vdd}
rloop loop_src loop_en 1k
xsum vdd 0 inp inn tune_p tune_n ib_sum loop_en summer

* nrz minor dac at 11110000; rz minor dac at 11110000 with the clock low, so its pulse is on
xnrz vdd 0 0 0 vdd vdd vdd vdd 0 0 0 0 tune_p tune_n ib_m2 dac_minor
xrz vdd 0 0 vdd vdd vdd vdd vdd 0 0 0 0 tune_p tune_n ib_m0 dac_minor

* vco at the code of vco_kv, ring held by its enable
* the test current enters tune_n, so the input-referred noise is a differential tune current
renable 0 en 1k
vcode0 code0_src 0 {vdd*code_bit0}
vcode1 code1_src 0 {vdd*code_bit1}
vcode2 code2_src 0 {vdd*code_bit2}
vcode3 code3_src 0 {vdd*code_bit3}
vcode4 code4_src 0 {vdd*code_bit4}
rcode0 code0_src cb0 1k
rcode1 code1_src cb1 1k
rcode2 code2_src cb2 1k
rcode3 code3_src cb3 1k
rcode4 code4_src cb4 1k
xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
cw_tune_p tune_p 0 25f ; wire estimate
cw_tune_n tune_n 0 25f ; wire estimate
itest 0 tune_n dc 0 ac 1

* one reference resistor of the vco alone, and a copy that gives its resistance
vnoise_r noise_r_src 0 dc 0 ac 0
xrnoise noise_r_src noise_r 0 sky130_fd_pr__res_high_po w=0.35 l=92
cnoise_r noise_r 0 1p
vprobe_r probe_r 0 dc 1
xrprobe probe_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=92

.control
set num_threads=1
op
let resistance = 1/abs(i(vprobe_r))
echo "resistor_ohm = $&resistance"
echo "note: tune_p $&v(tune_p) tune_n $&v(tune_n) pbias $&v(xvco.pbias) nbias $&v(xvco.nbias)"

* the ring's sources follow pbias and its sinks nbias, both of one sense in frequency,
* so their difference stands for the ring current
noise v(xvco.nbias,xvco.pbias) itest dec 10 1k 1meg 1
setplot noise1
set filetype=ascii
write tune_noise.raw

* the lone resistor at 10 khz, against 4 k t r
noise v(noise_r) vnoise_r dec 1 10k 100k
setplot noise3
let resistor_noise = onoise_spectrum[0]^2
echo "resistor_noise_v2_per_hz = $&resistor_noise"
.endc
