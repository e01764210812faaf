startup: bias and three ring vcos from a supply ramp with no operating point


* supply, reference and tune levels ramp together over 2 us
vsupply supply_src 0 pwl(0 0 2u {vdd})
rsupply supply_src vdd 10
vreference ref_src 0 pwl(0 0 2u 0.9)
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate
vlevel level_src 0 pwl(0 0 2u 0.9)

* enable 5 us after the supply is in range, then low for 300 ns to stop and restart the rings
venable enable_src 0 pwl(0 0 7u 0 7.15u {vdd} 8.5u {vdd} 8.515u 0 8.8u 0 8.815u {vdd})
renable enable_src en 1k
cw_en en 0 10f ; wire estimate

* code sources
vhigh high_src 0 pwl(0 0 2u {vdd})

xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias

* the summer's mirror diode stands in for the summer
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6

* ib_dacn is the same four 2.5 ua units as ib_vco and feeds the code 0 ring. ib_m0 has five
* units, so a quarter-size diode beside the code 31 ring's own takes its fifth unit away.
* ib_m2 has seven units and is not used for a ring.
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring at code 0
cw_ib0 ib_dacn 0 20f ; wire estimate
rcode0_0 0 code0_0 1k
xbuf0_0 code0_0 0 0 vdd vdd cb0_0 sky130_fd_sc_hd__buf_1
rcode0_1 0 code0_1 1k
xbuf0_1 code0_1 0 0 vdd vdd cb0_1 sky130_fd_sc_hd__buf_1
rcode0_2 0 code0_2 1k
xbuf0_2 code0_2 0 0 vdd vdd cb0_2 sky130_fd_sc_hd__buf_1
rcode0_3 0 code0_3 1k
xbuf0_3 code0_3 0 0 vdd vdd cb0_3 sky130_fd_sc_hd__buf_1
rcode0_4 0 code0_4 1k
xbuf0_4 code0_4 0 0 vdd vdd cb0_4 sky130_fd_sc_hd__buf_1
xrsum0_p1 level_src rsum0_p1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_p2 rsum0_p1 rsum0_p2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_p3 rsum0_p2 rsum0_p3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_p4 rsum0_p3 rsum0_p4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_p5 rsum0_p4 rsum0_p5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_p6 rsum0_p5 tune0_p 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune0_p tune0_p 0 30f ; wire estimate
xrsum0_n1 level_src rsum0_n1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_n2 rsum0_n1 rsum0_n2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_n3 rsum0_n2 rsum0_n3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_n4 rsum0_n3 rsum0_n4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_n5 rsum0_n4 rsum0_n5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum0_n6 rsum0_n5 tune0_n 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune0_n tune0_n 0 30f ; wire estimate
xvco0 vdd 0 en cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 tune0_p tune0_n ib_dacn ph0_0 ph0_1 ph0_2 ph0_3 ph0_4 ph0_5 ph0_6 ph0_7 vco
cw_ph0_0 ph0_0 0 8f ; wire estimate
xsampler0_0 ph0_0 0 0 vdd vdd sample0_0 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_1 ph0_1 0 8f ; wire estimate
xsampler0_1 ph0_1 0 0 vdd vdd sample0_1 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_2 ph0_2 0 8f ; wire estimate
xsampler0_2 ph0_2 0 0 vdd vdd sample0_2 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_3 ph0_3 0 8f ; wire estimate
xsampler0_3 ph0_3 0 0 vdd vdd sample0_3 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_4 ph0_4 0 8f ; wire estimate
xsampler0_4 ph0_4 0 0 vdd vdd sample0_4 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_5 ph0_5 0 8f ; wire estimate
xsampler0_5 ph0_5 0 0 vdd vdd sample0_5 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_6 ph0_6 0 8f ; wire estimate
xsampler0_6 ph0_6 0 0 vdd vdd sample0_6 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph0_7 ph0_7 0 8f ; wire estimate
xsampler0_7 ph0_7 0 0 vdd vdd sample0_7 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in

* ring at code 16
cw_ib16 ib_vco 0 20f ; wire estimate
rcode16_0 0 code16_0 1k
xbuf16_0 code16_0 0 0 vdd vdd cb16_0 sky130_fd_sc_hd__buf_1
rcode16_1 0 code16_1 1k
xbuf16_1 code16_1 0 0 vdd vdd cb16_1 sky130_fd_sc_hd__buf_1
rcode16_2 0 code16_2 1k
xbuf16_2 code16_2 0 0 vdd vdd cb16_2 sky130_fd_sc_hd__buf_1
rcode16_3 0 code16_3 1k
xbuf16_3 code16_3 0 0 vdd vdd cb16_3 sky130_fd_sc_hd__buf_1
rcode16_4 high_src code16_4 1k
xbuf16_4 code16_4 0 0 vdd vdd cb16_4 sky130_fd_sc_hd__buf_1
xrsum16_p1 level_src rsum16_p1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_p2 rsum16_p1 rsum16_p2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_p3 rsum16_p2 rsum16_p3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_p4 rsum16_p3 rsum16_p4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_p5 rsum16_p4 rsum16_p5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_p6 rsum16_p5 tune16_p 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune16_p tune16_p 0 30f ; wire estimate
xrsum16_n1 level_src rsum16_n1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_n2 rsum16_n1 rsum16_n2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_n3 rsum16_n2 rsum16_n3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_n4 rsum16_n3 rsum16_n4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_n5 rsum16_n4 rsum16_n5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum16_n6 rsum16_n5 tune16_n 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune16_n tune16_n 0 30f ; wire estimate
xvco16 vdd 0 en cb16_0 cb16_1 cb16_2 cb16_3 cb16_4 tune16_p tune16_n ib_vco ph16_0 ph16_1 ph16_2 ph16_3 ph16_4 ph16_5 ph16_6 ph16_7 vco
cw_ph16_0 ph16_0 0 8f ; wire estimate
xsampler16_0 ph16_0 0 0 vdd vdd sample16_0 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_1 ph16_1 0 8f ; wire estimate
xsampler16_1 ph16_1 0 0 vdd vdd sample16_1 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_2 ph16_2 0 8f ; wire estimate
xsampler16_2 ph16_2 0 0 vdd vdd sample16_2 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_3 ph16_3 0 8f ; wire estimate
xsampler16_3 ph16_3 0 0 vdd vdd sample16_3 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_4 ph16_4 0 8f ; wire estimate
xsampler16_4 ph16_4 0 0 vdd vdd sample16_4 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_5 ph16_5 0 8f ; wire estimate
xsampler16_5 ph16_5 0 0 vdd vdd sample16_5 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_6 ph16_6 0 8f ; wire estimate
xsampler16_6 ph16_6 0 0 vdd vdd sample16_6 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph16_7 ph16_7 0 8f ; wire estimate
xsampler16_7 ph16_7 0 0 vdd vdd sample16_7 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in

* ring at code 31
cw_ib31 ib_m0 0 20f ; wire estimate
rcode31_0 high_src code31_0 1k
xbuf31_0 code31_0 0 0 vdd vdd cb31_0 sky130_fd_sc_hd__buf_1
rcode31_1 high_src code31_1 1k
xbuf31_1 code31_1 0 0 vdd vdd cb31_1 sky130_fd_sc_hd__buf_1
rcode31_2 high_src code31_2 1k
xbuf31_2 code31_2 0 0 vdd vdd cb31_2 sky130_fd_sc_hd__buf_1
rcode31_3 high_src code31_3 1k
xbuf31_3 code31_3 0 0 vdd vdd cb31_3 sky130_fd_sc_hd__buf_1
rcode31_4 high_src code31_4 1k
xbuf31_4 code31_4 0 0 vdd vdd cb31_4 sky130_fd_sc_hd__buf_1
xrsum31_p1 level_src rsum31_p1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_p2 rsum31_p1 rsum31_p2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_p3 rsum31_p2 rsum31_p3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_p4 rsum31_p3 rsum31_p4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_p5 rsum31_p4 rsum31_p5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_p6 rsum31_p5 tune31_p 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune31_p tune31_p 0 30f ; wire estimate
xrsum31_n1 level_src rsum31_n1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_n2 rsum31_n1 rsum31_n2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_n3 rsum31_n2 rsum31_n3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_n4 rsum31_n3 rsum31_n4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_n5 rsum31_n4 rsum31_n5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum31_n6 rsum31_n5 tune31_n 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune31_n tune31_n 0 30f ; wire estimate
xvco31 vdd 0 en cb31_0 cb31_1 cb31_2 cb31_3 cb31_4 tune31_p tune31_n ib_m0 ph31_0 ph31_1 ph31_2 ph31_3 ph31_4 ph31_5 ph31_6 ph31_7 vco
cw_ph31_0 ph31_0 0 8f ; wire estimate
xsampler31_0 ph31_0 0 0 vdd vdd sample31_0 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_1 ph31_1 0 8f ; wire estimate
xsampler31_1 ph31_1 0 0 vdd vdd sample31_1 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_2 ph31_2 0 8f ; wire estimate
xsampler31_2 ph31_2 0 0 vdd vdd sample31_2 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_3 ph31_3 0 8f ; wire estimate
xsampler31_3 ph31_3 0 0 vdd vdd sample31_3 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_4 ph31_4 0 8f ; wire estimate
xsampler31_4 ph31_4 0 0 vdd vdd sample31_4 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_5 ph31_5 0 8f ; wire estimate
xsampler31_5 ph31_5 0 0 vdd vdd sample31_5 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_6 ph31_6 0 8f ; wire estimate
xsampler31_6 ph31_6 0 0 vdd vdd sample31_6 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in
cw_ph31_7 ph31_7 0 8f ; wire estimate
xsampler31_7 ph31_7 0 0 vdd vdd sample31_7 sky130_fd_sc_hd__inv_1 ; sampler gate stand-in

.control
set num_threads=1
save v(xbias.vres) v(xvco0.a0) v(xvco16.a0) v(xvco31.a0) v(xvco16.b0)
* no step limit: the rings stay held until 7 us, and their edges set the step after it
tran 1n 9.6u uic
linearize v(xbias.vres) v(xvco0.a0) v(xvco16.a0) v(xvco31.a0) v(xvco16.b0)

* rb voltage at 7 us, 5 us after the ramp, on the 1 ns grid
let vres_ratio = v(xbias.vres)[7000]/0.9

* frequency from the rising crossings of ring node a0 from 7.5 to 8.5 us
let points = length(time)
let t0 = time[3,points-2]
let t1 = time[4,points-1]
let before = v(xvco0.a0)[0,points-5]
let v0 = v(xvco0.a0)[3,points-2]
let v1 = v(xvco0.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 7.5u) and (t0 lt 8.5u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_code0_mhz = 0
if edges > 1.5
  let f_code0_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end
let before = v(xvco16.a0)[0,points-5]
let v0 = v(xvco16.a0)[3,points-2]
let v1 = v(xvco16.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 7.5u) and (t0 lt 8.5u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_code16_mhz = 0
if edges > 1.5
  let f_code16_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end
let before = v(xvco31.a0)[0,points-5]
let v0 = v(xvco31.a0)[3,points-2]
let v1 = v(xvco31.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 7.5u) and (t0 lt 8.5u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_code31_mhz = 0
if edges > 1.5
  let f_code31_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end

* enable low from 8.5 to 8.8 us holds a0 high and b0 low, then the rings restart
let hold_a0_v = v(xvco16.a0)[8750]
let hold_b0_v = v(xvco16.b0)[8750]
let before = v(xvco0.a0)[0,points-5]
let v0 = v(xvco0.a0)[3,points-2]
let v1 = v(xvco0.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 9u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_restart_code0_mhz = 0
if edges > 1.5
  let f_restart_code0_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end
let before = v(xvco16.a0)[0,points-5]
let v0 = v(xvco16.a0)[3,points-2]
let v1 = v(xvco16.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 9u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_restart_code16_mhz = 0
if edges > 1.5
  let f_restart_code16_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end
let before = v(xvco31.a0)[0,points-5]
let v0 = v(xvco31.a0)[3,points-2]
let v1 = v(xvco31.a0)[4,points-1]
let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 9u)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
let edges = mean(up)*length(up)
let f_restart_code31_mhz = 0
if edges > 1.5
  let f_restart_code31_mhz = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/1e6
end

echo "vres_ratio = $&vres_ratio"
echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code16_mhz = $&f_code16_mhz"
echo "f_code31_mhz = $&f_code31_mhz"
echo "hold_a0_v = $&hold_a0_v"
echo "hold_b0_v = $&hold_b0_v"
echo "f_restart_code0_mhz = $&f_restart_code0_mhz"
echo "f_restart_code16_mhz = $&f_restart_code16_mhz"
echo "f_restart_code31_mhz = $&f_restart_code31_mhz"
.endc
.end
