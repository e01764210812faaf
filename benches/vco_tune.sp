vco_tune: coarse span, step at the calibrated code and tune range of the ring vco

.option klu
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and reference
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
cdecouple vdd 0 1n
vreference ref_src 0 0.9
rreference ref_src vref 1k
cw_vref vref 0 20f ; wire estimate

* bias, unused outputs into receiving diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias

* the summer's mirror diode stands in for the summer
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
cw_vco ib_vco 0 20f ; wire estimate

* coarse code through kit buffers
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
xbuf0 code0 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vdd vdd cb3 sky130_fd_sc_hd__buf_1
xbuf4 code4 0 0 vdd vdd cb4 sky130_fd_sc_hd__buf_1

* enable released after the operating point
venable enable_src 0 pwl(0 0 20n 0 20.15n {vdd})
renable enable_src en 1k

* tune drive through rsum, six rin units each
vtune_p tune_p_src 0 pwl(0 0.9 1 0.9)
vtune_n tune_n_src 0 pwl(0 0.9 1 0.9)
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

* quantizer load, 50 mhz clock
vclock clock_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clock_src clk 50
vloop loop_src 0 {vdd}
rloop loop_src loop_en 1k
xquantizer vdd 0 clk loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 quantizer
cw_x0 x0 0 5f ; wire estimate
cw_x1 x1 0 5f ; wire estimate
cw_x2 x2 0 5f ; wire estimate
cw_x3 x3 0 5f ; wire estimate
cw_x4 x4 0 5f ; wire estimate
cw_x5 x5 0 5f ; wire estimate
cw_x6 x6 0 5f ; wire estimate
cw_x7 x7 0 5f ; wire estimate
cw_f0 f0 0 5f ; wire estimate
cw_f1 f1 0 5f ; wire estimate
cw_f2 f2 0 5f ; wire estimate
cw_f3 f3 0 5f ; wire estimate
cw_f4 f4 0 5f ; wire estimate
cw_f5 f5 0 5f ; wire estimate
cw_f6 f6 0 5f ; wire estimate
cw_f7 f7 0 5f ; wire estimate
cw_fr0 fr0 0 5f ; wire estimate
cw_fr1 fr1 0 5f ; wire estimate
cw_fr2 fr2 0 5f ; wire estimate
cw_fr3 fr3 0 5f ; wire estimate
cw_fr4 fr4 0 5f ; wire estimate
cw_fr5 fr5 0 5f ; wire estimate
cw_fr6 fr6 0 5f ; wire estimate
cw_fr7 fr7 0 5f ; wire estimate

.control
set num_threads=1
save v(xvco.a0) v(supply_src) i(vtune_p) i(vtune_n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
op
let supply_level = v(supply_src)
setplot const
let supply = op1.supply_level
let target = 12.5e6
* each code starts the ring from its operating point; 100 ns of settling left the
* carry step 14% large at tt, so the count waits 200 ns and spans five periods
let settle = 200n
let stop = 0.6u
let frequency = vector(32)*0 - 1
let code = 0
let result = 0
let ph_high_min_v = 10
let ph_low_max_v = -10

* one transient per pass: code 0, code 31, five search bits, then the
* neighbours of the nearest code. edges are taken on ring node a0, because
* sampler kickback puts extra 0.9 v crossings on the phase outputs.
let pass = 0
let search = 0
let nearest = 0
while pass < 10
  if pass = 0
    let code = 0
  end
  if pass = 1
    let code = 31
  end
  if pass >= 2
    if pass < 7
      let code = search + 2^(6 - pass)
    end
  end
  if pass = 7
    let code = nearest - 1
  end
  if pass = 8
    let code = nearest
  end
  if pass = 9
    let code = nearest + 1
  end

  let known = 0
  if code < 0
    let known = 1
  end
  if code > 31
    let known = 1
  end
  if known = 0
    if frequency[code] >= 0
      let known = 1
      let result = frequency[code]
    end
  end

  if known = 0
    let bit0 = supply*(code - 2*floor(code/2))
    let bit1 = supply*(floor(code/2) - 2*floor(code/4))
    let bit2 = supply*(floor(code/4) - 2*floor(code/8))
    let bit3 = supply*(floor(code/8) - 2*floor(code/16))
    let bit4 = supply*(floor(code/16) - 2*floor(code/32))
    alter vcode0 dc = $&bit0
    alter vcode1 dc = $&bit1
    alter vcode2 dc = $&bit2
    alter vcode3 dc = $&bit3
    alter vcode4 dc = $&bit4
    tran 1n $&stop

    * output swing over the last 200 ns, on the raw time points
    let late = time gt 200n
    let high = vector(8)
    let low = vector(8)
    let high[0] = vecmax(v(ph0)*late)
    let high[1] = vecmax(v(ph1)*late)
    let high[2] = vecmax(v(ph2)*late)
    let high[3] = vecmax(v(ph3)*late)
    let high[4] = vecmax(v(ph4)*late)
    let high[5] = vecmax(v(ph5)*late)
    let high[6] = vecmax(v(ph6)*late)
    let high[7] = vecmax(v(ph7)*late)
    let low[0] = vecmin(v(ph0)*late + 10*(1 - late))
    let low[1] = vecmin(v(ph1)*late + 10*(1 - late))
    let low[2] = vecmin(v(ph2)*late + 10*(1 - late))
    let low[3] = vecmin(v(ph3)*late + 10*(1 - late))
    let low[4] = vecmin(v(ph4)*late + 10*(1 - late))
    let low[5] = vecmin(v(ph5)*late + 10*(1 - late))
    let low[6] = vecmin(v(ph6)*late + 10*(1 - late))
    let low[7] = vecmin(v(ph7)*late + 10*(1 - late))
    if vecmin(high) < const.ph_high_min_v
      let const.ph_high_min_v = vecmin(high)
    end
    if vecmax(low) > const.ph_low_max_v
      let const.ph_low_max_v = vecmax(low)
    end

    linearize v(xvco.a0)
    let points = length(time)
    let before = v(xvco.a0)[0,points-5]
    let v0 = v(xvco.a0)[3,points-2]
    let v1 = v(xvco.a0)[4,points-1]
    let t0 = time[3,points-2]
    let t1 = time[4,points-1]
    let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt const.settle)
    let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
    let edges = mean(up)*length(up)
    let const.result = 0
    if edges > 1.5
      let const.result = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))
    end
    setplot const
    let frequency[code] = result
    destroy all
  end

  if pass >= 2
    if pass < 7
      if result <= target
        let search = code
      end
    end
  end
  if pass = 6
    let nearest = search
    if search < 31
      if frequency[search + 1] >= 0
        if abs(frequency[search + 1] - target) < abs(frequency[search] - target)
          let nearest = search + 1
        end
      end
    end
  end
  let pass = pass + 1
end

let f_min_mhz = frequency[0]/1e6
let f_max_mhz = frequency[31]/1e6
let f_cal_mhz = frequency[nearest]/1e6
let step_up = 0
let step_down = 0
if nearest < 31
  let step_up = abs(frequency[nearest + 1] - frequency[nearest])/target*100
end
if nearest > 0
  let step_down = abs(frequency[nearest] - frequency[nearest - 1])/target*100
end
let max_step_pct = step_up
if step_down > step_up
  let max_step_pct = step_down
end

let mean_step = (frequency[31] - frequency[0])/31
let span_factor = (frequency[31] - frequency[0])/6.25e6
let step_excess = 0
if mean_step > 0
  let step_excess = max_step_pct/100*target/mean_step
end
let ph_high_min_ratio = ph_high_min_v/supply
let ph_low_max_ratio = ph_low_max_v/supply

* tune sweep at the nearest code, one transient of seven 450 ns levels,
* differential drive -1.2 to +1.2 v around 0.9 v
let bit0 = supply*(nearest - 2*floor(nearest/2))
let bit1 = supply*(floor(nearest/2) - 2*floor(nearest/4))
let bit2 = supply*(floor(nearest/4) - 2*floor(nearest/8))
let bit3 = supply*(floor(nearest/8) - 2*floor(nearest/16))
let bit4 = supply*(floor(nearest/16) - 2*floor(nearest/32))
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2
alter vcode3 dc = $&bit3
alter vcode4 dc = $&bit4
alter @vtune_p[pwl] = [ 0 0.3 450n 0.3 455n 0.5 900n 0.5 905n 0.7 1350n 0.7 1355n 0.9 1800n 0.9 1805n 1.1 2250n 1.1 2255n 1.3 2700n 1.3 2705n 1.5 3150n 1.5 ]
alter @vtune_n[pwl] = [ 0 1.5 450n 1.5 455n 1.3 900n 1.3 905n 1.1 1350n 1.1 1355n 0.9 1800n 0.9 1805n 0.7 2250n 0.7 2255n 0.5 2700n 0.5 2705n 0.3 3150n 0.3 ]
tran 1n 3150n
linearize v(xvco.a0) i(vtune_p) i(vtune_n)
let points = length(time)
let before = v(xvco.a0)[0,points-5]
let v0 = v(xvco.a0)[3,points-2]
let v1 = v(xvco.a0)[4,points-1]
let t0 = time[3,points-2]
let t1 = time[4,points-1]
let rising = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9)
let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - rising))
let difference = i(vtune_n)[3,points-2] - i(vtune_p)[3,points-2]
let tune_ratio = vector(7)*0
let tune_current = vector(7)*0
let level = 0
while level < 7
  let start = level*450n + 100n
  let window = (t0 ge start) and (t0 lt start + 350n)
  let up = rising*window
  let edges = mean(up)*length(up)
  if edges > 1.5
    let tune_ratio[level] = (edges - 1)/(vecmax(crossing*up) - vecmin(crossing*up + (1 - up)))/target
  end
  let tune_current[level] = mean(difference*window)/mean(window)
  let level = level + 1
end
let tune_low_ratio = vecmin(tune_ratio)
let tune_high_ratio = vecmax(tune_ratio)
let steps = tune_ratio[1,6] - tune_ratio[0,5]
let tune_monotonic = 0
if vecmin(steps) > 0
  let tune_monotonic = 1
end
if vecmax(steps) < 0
  let tune_monotonic = 1
end
let sensitivity = 0
if abs(tune_current[4] - tune_current[2]) > 1e-9
  let sensitivity = (tune_ratio[4] - tune_ratio[2])/(tune_current[4] - tune_current[2])/1e6
end
let tune_current_ua = tune_current*1e6

echo "note: calibrated code $&nearest at $&f_cal_mhz mhz"
echo "note: tune ratios $&tune_ratio"
echo "note: tune current difference in ua $&tune_current_ua"
echo "note: tune sensitivity $&sensitivity per ua"
echo "tune_kvi_per_ua = $&sensitivity"
echo "span_factor = $&span_factor"
echo "step_excess = $&step_excess"
echo "ph_high_min_v = $&ph_high_min_v"
echo "ph_low_max_v = $&ph_low_max_v"
echo "ph_high_min_ratio = $&ph_high_min_ratio"
echo "ph_low_max_ratio = $&ph_low_max_ratio"
echo "f_min_mhz = $&f_min_mhz"
echo "f_max_mhz = $&f_max_mhz"
echo "max_step_pct = $&max_step_pct"
echo "tune_low_ratio = $&tune_low_ratio"
echo "tune_high_ratio = $&tune_high_ratio"
echo "tune_monotonic = $&tune_monotonic"
.endc
.end
