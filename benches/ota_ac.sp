ota_ac: loop gains of the ota inside the integrator

.include spice/integrator.spice

* supply, reference and inputs
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
vsupply_int supply_int_src 0 {vdd}
rsupply_int supply_int_src vdd_int 10
vreference ref_src 0 0.9
rreference ref_src vref 1k
vinput_p inp_src 0 0.9
rinput_p inp_src inp 50
vinput_n inn_src 0 0.9
rinput_n inn_src inn 50
venable enable_src 0 {vdd}
renable enable_src loop_en 1k
vtune tune_src 0 0.7
cw_vref vref 0 20f ; wire estimate
cw_inp inp 0 20f ; wire estimate
cw_inn inn 0 20f ; wire estimate
cw_loop_en loop_en 0 10f ; wire estimate
cw_ib_ota ib_ota 0 20f ; wire estimate

xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xint vdd_int 0 inp inn vgp vgn outp outn vref ib_ota loop_en integrator

* unused bias outputs into diodes
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* main dac in its balanced state, 50 ua in and out of each virtual ground
* five copies of the reference device each, because one wide device misses the ratio by 5 %
xdn_dac n_ref_dac ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dac_cas ib_dacn ncas_dac n_ref_dac 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp_dac p_ref_dac ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdp_dac_cas ib_dacp pcas_dac p_ref_dac vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdn_casbias ncas_dac ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_cas ncas_dac ncas_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp_casbias pcas_dac ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp_cas pcas_dac pcas_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p1 sink_p ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p1 vgp ncas_dac sink_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p2 sink_p ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p2 vgp ncas_dac sink_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p3 sink_p ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p3 vgp ncas_dac sink_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p4 sink_p ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p4 vgp ncas_dac sink_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p5 sink_p ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_p5 vgp ncas_dac sink_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_p1 source_p ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_p1 vgp pcas_dac source_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_p2 source_p ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_p2 vgp pcas_dac source_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_p3 source_p ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_p3 vgp pcas_dac source_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_p4 source_p ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_p4 vgp pcas_dac source_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_p5 source_p ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_p5 vgp pcas_dac source_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsink_n1 sink_n ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_n1 vgn ncas_dac sink_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n2 sink_n ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_n2 vgn ncas_dac sink_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n3 sink_n ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_n3 vgn ncas_dac sink_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n4 sink_n ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_n4 vgn ncas_dac sink_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n5 sink_n ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cas_n5 vgn ncas_dac sink_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_n1 source_n ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_n1 vgn pcas_dac source_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_n2 source_n ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_n2 vgn pcas_dac source_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_n3 source_n ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_n3 vgn pcas_dac source_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_n4 source_n ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_n4 vgn pcas_dac source_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_n5 source_n ib_dacp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsource_cas_n5 vgn pcas_dac source_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
cw_ib_dacn ib_dacn 0 20f ; wire estimate
cw_ib_dacp ib_dacp 0 20f ; wire estimate
cdac_p vgp 0 150f ; dac output wiring
cdac_n vgn 0 150f ; dac output wiring

* summing transconductor into vco tune stand-ins
xsum vdd 0 outp outn tune_p tune_n ib_sum loop_en summer
xrtune_p tune_p tune_src 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
cw_tune_p tune_p 0 50f ; wire estimate
xrtune_n tune_n tune_src 0 sky130_fd_pr__res_high_po w=1.41 l=3.1
cw_tune_n tune_n 0 50f ; wire estimate

* current halves of the loop probes, the series halves are inside the cells
iprobe_p 0 xint.ota_inp dc 0 ac 0
iprobe_n 0 xint.ota_inn dc 0 ac 0
iprobe_cm 0 xint.xota.cmc dc 0 ac 0

.control
set num_threads=1
save v(xint.ota_inp) v(xint.ota_inn) i(v.xint.vprobe_p) i(v.xint.vprobe_n) v(outp) v(outn) v(xint.xota.cmc) i(v.xint.xota.vprobe_cm) v(vgp) v(vgn) v(tune_p) i(vsupply_int)
op
echo "note: outp $&v(outp) outn $&v(outn) vgp $&v(vgp) vgn $&v(vgn) tune_p $&v(tune_p)"
echo "note: integrator supply $&i(vsupply_int)"

* tian's method, each loop by voltage then current injection
* differential: the two halves driven in antiphase at the ota inputs
alter @v.xint.vprobe_p[acmag]=1
alter @v.xint.vprobe_n[acmag]=1
alter @v.xint.vprobe_n[acphase]=180
ac dec 40 1 10g
alter @v.xint.vprobe_p[acmag]=0
alter @v.xint.vprobe_n[acmag]=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter iprobe_n acphase=180
ac dec 40 1 10g
alter iprobe_p acmag=0
alter iprobe_n acmag=0

* common mode: cmfb amplifier output to the first-stage loads
alter @v.xint.xota.vprobe_cm[acmag]=1
ac dec 40 1 10g
alter @v.xint.xota.vprobe_cm[acmag]=0
alter iprobe_cm acmag=1
ac dec 40 1 10g

let v1 = (ac1.v(xint.ota_inp) - ac1.v(xint.ota_inn))/2
let i1 = (ac1.i(v.xint.vprobe_p) - ac1.i(v.xint.vprobe_n))/2
let v2 = (ac2.v(xint.ota_inp) - ac2.v(xint.ota_inn))/2
let i2 = (ac2.i(v.xint.vprobe_p) - ac2.i(v.xint.vprobe_n))/2
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* forward gain with every real load, from the voltage-injection run
let gain = (ac1.v(outp) - ac1.v(outn))/(ac1.v(xint.ota_inp) - ac1.v(xint.ota_inn))
let gain_db = db(gain)

let cv1 = ac3.v(xint.xota.cmc)
let ci1 = ac3.i(v.xint.xota.vprobe_cm)
let cv2 = ac4.v(xint.xota.cmc)
let ci2 = ac4.i(v.xint.xota.vprobe_cm)
let cm_loop = -1/(1-1/(2*(ci1*cv2-cv1*ci2)+cv1+ci2))
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
set wr_singlescale
set wr_vecnames
wrdata ota_loop.dat loop_db loop_deg cm_db cm_deg

* dc_gain_db is the ota's own open-loop gain at 1 hz, where cint is open and rsum is its load.
* gbw_mhz and pm_deg are read where the differential loop gain last falls through 0 db.
* the loop gain is the ota gain times cint/(cint + cp) above 1/(2 pi rin cint), so gbw_mhz sits a little below the ota's own unity-gain frequency.
let dc_gain = gain_db[0]
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_deg at=crossing
meas ac gain_crossing when gain_db=0 fall=last
meas ac cm_crossing when cm_db=0 fall=last
meas ac cm_phase find cm_deg at=cm_crossing
let gbw = crossing/1e6

* the continuous phase runs above zero when the loop turns positive, as with a miller
* capacitor on the wrong output, so each phase is taken into (-360, 0] before the margin
let phase_wrapped = phase - 360*ceil(phase/360)
let cm_phase_wrapped = cm_phase - 360*ceil(cm_phase/360)
let pm = 180 + phase_wrapped
let cm_pm = 180 + cm_phase_wrapped
let cm_dc = cm_db[0]
echo "note: ota gain crossing $&gain_crossing hz, cmfb dc loop gain $&cm_dc db, crossing $&cm_crossing hz"
echo "dc_gain_db = $&dc_gain"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
echo "cmfb_pm_deg = $&cm_pm"
.endc
.end
