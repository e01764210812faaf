vco_tune: coarse span, step at the calibrated code and tune range of the ring vco

.option klu

* supply
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
cdecouple vdd 0 1n

* 10 ua into ib through a pmos mirror, as the bias cell delivers it
ireference reference 0 10u
xmreference reference reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmcopy ib_vco reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
cw_vco ib_vco 0 20f ; wire estimate

* coarse code, held for each transient
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
rcode0 code0_src cb0 1k
rcode1 code1_src cb1 1k
rcode2 code2_src cb2 1k
rcode3 code3_src cb3 1k
rcode4 code4_src cb4 1k

* enable released after the operating point
venable enable_src 0 pwl(0 0 20n 0 20.15n {vdd})
renable enable_src en 1k

* tune drive, six rin units in one body a side
vtune_p tune_p_src 0 pwl(0 0.9 1 0.9)
vtune_n tune_n_src 0 pwl(0 0.9 1 0.9)
xrsum_p tune_p_src tune_p 0 sky130_fd_pr__res_high_po w=1.41 l=123
xrsum_n tune_n_src tune_n 0 sky130_fd_pr__res_high_po w=1.41 l=123
cw_tune_p tune_p 0 30f ; wire estimate
cw_tune_n tune_n 0 30f ; wire estimate

xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

* sampler input stage of quantizer_sampler, with the precharge devices that set its
* drains. the latch behind it does not reach the phases, so it is left out.
.subckt sampler_input vdd vss clk inp inn
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminp nodep inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminn noden inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprep nodep clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpren noden clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* one direct and one interpolating sampler of the quantizer, with their resistors,
* and the wiring and edge caps of the phase and its complement
.subckt sampler_pair vdd vss clk early late early_b late_b
cwire early vss 8f ; wire estimate
cwire_b early_b vss 8f ; wire estimate
xcedge early vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xcedge_b early_b vss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xrdirect_a early direct vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect_b early direct vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrdirect_c early_b direct_b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrdirect_d early_b direct_b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrmid_a early mid vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrmid_b late mid vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xrmid_c early_b mid_b vss sky130_fd_pr__res_high_po w=0.35 l=43.97
xrmid_d late_b mid_b vss sky130_fd_pr__res_high_po w=0.35 l=56.21
xdirect vdd vss clk direct direct_b sampler_input
xmid vdd vss clk mid mid_b sampler_input
.ends

* samplers clocked at 50 mhz, so their kickback reaches the phases
vclock clock_src 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clock_src clk 50
xpair0 vdd 0 clk ph0 ph1 ph4 ph5 sampler_pair
xpair1 vdd 0 clk ph1 ph2 ph5 ph6 sampler_pair
xpair2 vdd 0 clk ph2 ph3 ph6 ph7 sampler_pair
xpair3 vdd 0 clk ph3 ph4 ph7 ph0 sampler_pair

.control
set num_threads=1
save v(xvco.a0) v(supply_src) i(vtune_p) i(vtune_n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
op
let supply_level = v(supply_src)
setplot const
let supply = op1.supply_level
let target = 12.5e6
* each code starts the ring from its operating point; 100 ns of settling left the
* carry step 14% large at tt, so every count waits 200 ns. the codes beside 12.5 mhz
* are counted over about fifteen periods, because sampler kickback moves a count of
* four periods by up to 0.2% and made a 1.73% step read 2.05% at ff -20 c.
let settle = 200n
let stop = 0.6u
let frequency = vector(32)*0 - 1
let counted = vector(32)*0
let code = 0
let result = 0
let ph_high_min_v = 10
let ph_low_max_v = -10

* one transient per pass: code 0, code 31, five search bits, then the nearest
* code and its neighbours over the long count, and one more neighbour if the long
* counts move the nearest code. edges are taken on ring node a0, because sampler
* kickback puts extra 0.9 v crossings on the phase outputs.
let pass = 0
let search = 0
let nearest = 0
let moved = 0
while pass < 11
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
  if pass = 10
    let code = nearest + moved
  end
  if pass >= 7
    let stop = 1.4u
  end

  let known = 0
  if code < 0
    let known = 1
  end
  if code > 31
    let known = 1
  end
  if known = 0
    if pass < 7
      if frequency[code] >= 0
        let known = 1
        let result = frequency[code]
      end
    end
    if pass >= 7
      if counted[code] > 0
        let known = 1
      end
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
    if pass >= 7
      let counted[code] = 1
    end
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
  if pass = 9
    if nearest > 0
      if abs(frequency[nearest - 1] - target) < abs(frequency[nearest] - target)
        let moved = -1
      end
    end
    if nearest < 31
      if abs(frequency[nearest + 1] - target) < abs(frequency[nearest] - target)
        let moved = 1
      end
    end
    let nearest = nearest + moved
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
set wr_singlescale
set wr_vecnames
wrdata tune_sweep.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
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
let index = 0
while index < 32
  if frequency[index] > 0
    let f_code_mhz = frequency[index]/1e6
    echo "note: code $&index runs at $&f_code_mhz mhz"
  end
  let index = index + 1
end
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
