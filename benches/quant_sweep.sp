quant_sweep: sampler thresholds and output levels of the quantizer, vco a few percent above 12.5 mhz, loop open

.option klu

* supply
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
cdecouple vdd 0 1n

* vco reference current, the bias cell's 10 ua output
ivco vdd ib_vco 10u
cw_vco ib_vco 0 20f ; wire estimate

* coarse code 16
rcode0 0 cb0 1k
rcode1 0 cb1 1k
rcode2 0 cb2 1k
rcode3 0 cb3 1k
rcode4 supply_src cb4 1k

* enable released after the operating point
venable enable_src 0 pwl(0 0 20n 0 20.15n {vdd})
renable enable_src en 1k

* tune drive through rsum, six rin units each
* the control block sets the trim, then the bench phase-locks ring node a0 to 33/128 of the
* 50 mhz clock, so 128 clocks make exactly one turn against the fs/4 reference and sample the
* ring phase on a uniform 2.8125 degree grid. free running, the samples bunch in pairs and
* leave gaps of up to 6 degrees.
* the reference is delayed by 0.54 of its period, which puts the first a0 edge after the enable
* near the lock point at tt, ss and ff, so the lock needs no long pull-in
.param tlock={80n*128/132}
vtrim trim 0 dc 0
vgain lock_gain 0 dc 0
vlock lock_ref 0 pulse(-1 1 {0.544*tlock} 0.1n 0.1n {tlock/2-0.1n} {tlock})
bdetect detect 0 v=0.5 - 0.5*tanh(20*(v(xvco.a0) - {vdd/2}))*v(lock_ref)
rfilter1 detect filter1 1k
cfilter1 filter1 0 26.5p
efilter1 filter1_buffer 0 filter1 0 1
rfilter2 filter1_buffer filter2 1k
cfilter2 filter2 0 26.5p
efilter2 filter2_buffer 0 filter2 0 1
rfilter3 filter2_buffer filter3 1k
cfilter3 filter3 0 26.5p
btune_p tune_p_src 0 v=0.9 + 0.5*(v(trim) + v(lock_gain)*(v(filter3) - 0.5))
btune_n tune_n_src 0 v=0.9 - 0.5*(v(trim) + v(lock_gain)*(v(filter3) - 0.5))
xrsum_p1 tune_p_src sp1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_p2 sp1 sp2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_p3 sp2 sp3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_p4 sp3 sp4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_p5 sp4 sp5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_p6 sp5 tune_p 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n1 tune_n_src sn1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n2 sn1 sn2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n3 sn2 sn3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n4 sn3 sn4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n5 sn4 sn5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrsum_n6 sn5 tune_n 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cw_tune_p tune_p 0 30f ; wire estimate
cw_tune_n tune_n 0 30f ; wire estimate

xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
cw_ph0 ph0 0 8f ; wire estimate
cw_ph1 ph1 0 8f ; wire estimate
cw_ph2 ph2 0 8f ; wire estimate
cw_ph3 ph3 0 8f ; wire estimate
cw_ph4 ph4 0 8f ; wire estimate
cw_ph5 ph5 0 8f ; wire estimate
cw_ph6 ph6 0 8f ; wire estimate
cw_ph7 ph7 0 8f ; wire estimate

* quantizer, 50 mhz clock, loop enabled
vclock clock_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clock_src clk 50
vloop loop_src 0 {vdd}
rloop loop_src loop_en 1k
xquantizer vdd 0 clk loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 quantizer

* next-stage loads
cw_x0 x0 0 5f
cw_x1 x1 0 5f
cw_x2 x2 0 5f
cw_x3 x3 0 5f
cw_x4 x4 0 5f
cw_x5 x5 0 5f
cw_x6 x6 0 5f
cw_x7 x7 0 5f
cw_f0 f0 0 5f
cw_f1 f1 0 5f
cw_f2 f2 0 5f
cw_f3 f3 0 5f
cw_f4 f4 0 5f
cw_f5 f5 0 5f
cw_f6 f6 0 5f
cw_f7 f7 0 5f
cw_fr0 fr0 0 5f
cw_fr1 fr1 0 5f
cw_fr2 fr2 0 5f
cw_fr3 fr3 0 5f
cw_fr4 fr4 0 5f
cw_fr5 fr5 0 5f
cw_fr6 fr6 0 5f
cw_fr7 fr7 0 5f

.control
set num_threads=1
save v(xvco.a0) v(clk) v(supply_src) v(filter3)
+ v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7)
+ v(xquantizer.q0) v(xquantizer.q1) v(xquantizer.q2) v(xquantizer.q3)
+ v(xquantizer.q4) v(xquantizer.q5) v(xquantizer.q6) v(xquantizer.q7)

setplot const
let centre = 12.5e6
let target = 132/128
let settle = 150n
let trim_stop = 400n
let drive = 0
let slope = 0.69
let last_drive = 0
let last_ratio = 0
let ratio = 0
let supply = 0
let done = 0

* free-running trim, secant steps on the differential drive, measured again only while the
* error is outside half the lock range
* slope starts at 0.69 of 12.5 mhz per volt, measured at tt
let pass = 0
while pass < 3
  if done = 0
    alter vtrim dc = $&drive
    tran 1n $&const.trim_stop

    let const.supply = v(supply_src)[0]
    linearize v(xvco.a0)
    let points = length(time)
    let before = v(xvco.a0)[0,points-5]
    let v0 = v(xvco.a0)[3,points-2]
    let v1 = v(xvco.a0)[4,points-1]
    let t0 = time[3,points-2]
    let t1 = time[4,points-1]
    let up = (before lt 0.3*const.supply) and (v0 lt 0.5*const.supply) and (v1 ge 0.5*const.supply) and (t0 gt const.settle)
    let crossing = t0 + (t1 - t0)*(0.5*const.supply - v0)/(v1 - v0 + (1 - up))
    let edges = mean(up)*length(up)
    let const.ratio = 0
    if edges > 2.5
      let const.ratio = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/const.centre
    end
    setplot const
    destroy all

    echo "note: trim pass $&pass drive $&drive v ratio $&ratio"
    if abs(ratio - target) < 0.08
      let done = 1
    end
    if pass > 0
      if abs(drive - last_drive) > 1e-3
        let measured = (ratio - last_ratio)/(drive - last_drive)
        if measured > 0.05
          let slope = measured
        end
      end
    end
    let last_drive = drive
    let last_ratio = ratio
    let step = (target - ratio)/slope
    if step > 0.6
      let step = 0.6
    end
    if step < -0.6
      let step = -0.6
    end
    let drive = drive + step
  end
  let pass = pass + 1
end

* locked sweep, 0.65 us to lock and 128 clocks
* gain 0.5 puts the lock loop's crossing near 1.4 mhz, under three 6 mhz filter poles
alter vtrim dc = $&drive
alter vgain dc = 0.5
echo "note: sweep at trim $&drive v"
tran 1n 3.32u

set wr_singlescale
set wr_vecnames
wrdata quant_sweep.dat v(xvco.a0) v(clk)
+ v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7)
+ v(xquantizer.q0) v(xquantizer.q1) v(xquantizer.q2) v(xquantizer.q3)
+ v(xquantizer.q4) v(xquantizer.q5) v(xquantizer.q6) v(xquantizer.q7)
+ v(filter3)
.endc
.end
