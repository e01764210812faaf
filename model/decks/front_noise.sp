front_noise: ota gain and bandwidth in the integrator, input-referred noise of the front end

* supplies and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
venable enable_src 0 {vdd}
renable enable_src loop_en 1k
cw_vref vref 0 20f ; wire estimate

* bias cell with the outputs that the front end does not use into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38

* inputs at the common mode plus a dc servo that holds the outputs balanced
* the inputs must carry the current of the dac's steered units, up to 0.5 v between them,
* and the servo's dc gain of 30 leaves 1/30 of that between the outputs (up to 17 mv).
* its 53 uhz pole puts the loop's unity gain near 2.5 hz, with the ota's 64 db, so the
* noise figures from 1 khz up are those of the open integrator; the ac gain is read with
* the loop broken at the ota's inputs. a gain of 100 gave a false operating point
vinput_p inp_src servo_p dc 0 ac 0
vinput_n inn_src servo_n dc 0 ac 0
einp servo_p common servo_filter 0 -0.5
einn servo_n common servo_filter 0 0.5
vcommon common 0 0.9
eservo servo_sense 0 outp outn 30
rservo servo_sense servo_filter 1meg
cservo servo_filter 0 3m
rinput_p inp_src inp 1m
rinput_n inn_src inn 1m

xint vdd 0 inp inn vgp vgn outp outn vref ib_ota loop_en integrator

* main dac with its clock held low. the units' masters then float and all eight steer to
* one side, which the servo balances; the bench drops the noise of what the units share
vclock clk 0 0
vx0 x0 0 {vdd}
vx1 x1 0 {vdd}
vx2 x2 0 {vdd}
vx3 x3 0 {vdd}
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0
vx7 x7 0 0
xdac vdd 0 clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main

* summer into vco tune stand-ins, as in ota_ac
vtune tune_src 0 0.7
xsum vdd 0 outp outn tune_p tune_n ib_sum loop_en summer
xrtune_p tune_p tune_src 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
xrtune_n tune_n tune_src 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
cw_tune_p tune_p 0 50f ; wire estimate
cw_tune_n tune_n 0 50f ; wire estimate

* one input resistor alone, to show that the kit's res_high_po makes thermal noise here
vnoise_r noise_r_src 0 dc 0 ac 0
xrnoise noise_r_src noise_r 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cnoise_r noise_r 0 1p

.control
set num_threads=1
op
echo "note: outp $&v(outp) outn $&v(outn) vgp $&v(vgp) vgn $&v(vgn)"

* forward gain of the ota with every load, the differential loop broken at its inputs
alter @v.xint.vprobe_p[acmag]=1
alter @v.xint.vprobe_n[acmag]=1
alter @v.xint.vprobe_n[acphase]=180
ac dec 20 1 2g
let gain = (v(outp) - v(outn))/(v(xint.ota_inp) - v(xint.ota_inn))
let gain_db = db(gain)
let dc_gain = gain_db[0]
meas ac gain_crossing when gain_db=0 fall=last
echo "ota_gain_db = $&dc_gain"
echo "ota_gbw_hz = $&gain_crossing"
alter @v.xint.vprobe_p[acmag]=0
alter @v.xint.vprobe_n[acmag]=0

* input-referred noise over the band, the input taken as vinput_p alone
noise v(outp,outn) vinput_p dec 20 1k 500k 1
setplot noise1
set filetype=ascii
write front_noise.raw
setplot noise2
let density = inoise_total^2/(500e3 - 1e3)
echo "front_noise_v2_per_hz = $&density"

* the lone resistor at 10 khz, against 4 k t r
noise v(noise_r) vnoise_r dec 1 10k 100k
setplot noise3
let resistor_noise = onoise_spectrum[0]^2
echo "resistor_noise_v2_per_hz = $&resistor_noise"
.endc
