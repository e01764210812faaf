bias_loop: phase margin of the bias v-to-i loop

* supply and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
vreference ref_src 0 0.9
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate

xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias

* the summer's mirror diode stands in for the summer
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10

* receiving diodes
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
cw_ota ib_ota 0 20f ; wire estimate
cw_dacn ib_dacn 0 20f ; wire estimate
cw_vco ib_vco 0 20f ; wire estimate
cw_m2 ib_m2 0 20f ; wire estimate
cw_m0 ib_m0 0 20f ; wire estimate
cw_dacp ib_dacp 0 20f ; wire estimate

* current half of the loop probe, the series half is vprobe inside the cell
iprobe 0 xbias.vfb dc 0 ac 0

.control
set num_threads=1
save v(xbias.vfb) i(v.xbias.vprobe) v(xbias.vres) v(xbias.pbias) i(vsupply)
op
echo "note: vres $&v(xbias.vres) pbias $&v(xbias.pbias) supply_ua $&i(vsupply)"

* tian's method, voltage then current injection
alter @v.xbias.vprobe[acmag]=1
ac dec 40 10 10g
alter @v.xbias.vprobe[acmag]=0
alter iprobe acmag=1
ac dec 40 10 10g

let v1 = ac1.v(xbias.vfb)
let i1 = ac1.i(v.xbias.vprobe)
let v2 = ac2.v(xbias.vfb)
let i2 = ac2.i(v.xbias.vprobe)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_deg at=crossing
let pm = 180 + phase
let dc_db = loop_db[0]
echo "note: dc loop gain $&dc_db db, crossing $&crossing hz"
echo "pm_deg = $&pm"
.endc
.end
