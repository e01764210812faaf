vco_span_loaded: free-running ring frequency at codes 0 and 31 with the tune nodes loaded as during the coarse search

.option klu

* supply, reference and loop enable held low as during the search
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
venable enable_src 0 0
renable enable_src loop_en 1k
cw_vref vref 0 20f ; wire estimate
cw_loop_en loop_en 0 10f ; wire estimate

* clock from a pulse through a clkbuf_2, then the top level's clkbuf_4
vclock clock_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclkdrv clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xclkbuf clk 0 0 vdd vdd clkq sky130_fd_sc_hd__clkbuf_4
cw_clkq clkq 0 30f ; wire estimate

* rst_n raised after the operating point, through the top level's buf_1
vreset reset_src 0 pwl(0 0 20n 0 20.15n {vdd})
xenbuf reset_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* bias cell; the outputs of the blocks left out go into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_dacp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
cw_ib_vco ib_vco 0 10f ; wire estimate
cw_ib_m2 ib_m2 0 10f ; wire estimate
cw_ib_m0 ib_m0 0 10f ; wire estimate
cw_ib_sum ib_sum 0 10f ; wire estimate

* summer with its gates held by loop_en; the integrator is left out and its outputs are
* held at the 0.9 v reference, which only sets the current that the dividers draw
voutput_p outp 0 0.9
voutput_n outn 0 0.9
xsum vdd 0 outp outn tune_p tune_n ib_sum loop_en summer

* both minor dacs: the nrz one on d[7:0] held at 00001111, the rz one on the quantizer's fr bits
xnrz vdd 0 clkq 0 vdd vdd vdd vdd 0 0 0 0 tune_p tune_n ib_m2 dac_minor
xrz vdd 0 clkq vdd fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 tune_p tune_n ib_m0 dac_minor
cw_tune_p tune_p 0 25f ; wire estimate
cw_tune_n tune_n 0 25f ; wire estimate

* coarse bits through buf_2 cells, set for each transient
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
xcode0 code0_src 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_2
xcode1 code1_src 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_2
xcode2 code2_src 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_2
xcode3 code3_src 0 0 vdd vdd cb3 sky130_fd_sc_hd__buf_2
xcode4 code4_src 0 0 vdd vdd cb4 sky130_fd_sc_hd__buf_2

* ring vco and quantizer as the top level joins them
xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
xquant vdd 0 clkq loop_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 quantizer
cw_ph0 ph0 0 5f ; wire estimate
cw_ph1 ph1 0 5f ; wire estimate
cw_ph2 ph2 0 5f ; wire estimate
cw_ph3 ph3 0 5f ; wire estimate
cw_ph4 ph4 0 5f ; wire estimate
cw_ph5 ph5 0 5f ; wire estimate
cw_ph6 ph6 0 5f ; wire estimate
cw_ph7 ph7 0 5f ; wire estimate
cw_x0 x0 0 5f ; wire estimate
cw_x1 x1 0 5f ; wire estimate
cw_x2 x2 0 5f ; wire estimate
cw_x3 x3 0 5f ; wire estimate
cw_x4 x4 0 5f ; wire estimate
cw_x5 x5 0 5f ; wire estimate
cw_x6 x6 0 5f ; wire estimate
cw_x7 x7 0 5f ; wire estimate

.control
set num_threads=1
save v(xvco.a0) v(supply_src)
op
let supply_level = v(supply_src)
setplot const
let supply = op1.supply_level
* the ring starts at 20 ns; 1.5 us lets the bias, the tune nodes and the summer settle
* (counted from 0.5 us, code 0 read 0.065% apart over the two windows). the
* frequency is counted on rising crossings of ring node a0 that were below 0.6 v 3 ns
* before, over two windows of 1.5 us, 14 to 24 periods each, and the figure is the
* count over both; their difference shows how far the sampler kickback's beat leaves
* it from settled
let start = 1.5u
let middle = 3u
let stop = 4.5u
let r0 = 0
let r1 = 0
let r2 = 0
let low_all = 0
let low_early = 0
let low_late = 0
let high_all = 0
let high_early = 0
let high_late = 0
let pass = 0
while pass < 2
  let level = supply*pass
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter vcode4 dc = $&level
  tran 0.2n 4.5u
  linearize v(xvco.a0)
  let points = length(time)
  let before = v(xvco.a0)[0,points-17]
  let v0 = v(xvco.a0)[15,points-2]
  let v1 = v(xvco.a0)[16,points-1]
  let t0 = time[15,points-2]
  let t1 = time[16,points-1]
  let rising = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9)
  let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - rising))
  let window = 0
  while window < 3
    let low = const.start
    let high = const.stop
    if window = 1
      let high = const.middle
    end
    if window = 2
      let low = const.middle
    end
    let inside = rising and (t0 gt low) and (t0 lt high)
    let edges = mean(inside)*length(inside)
    let rate = 0
    if edges > 2.5
      let rate = (edges - 1)/(vecmax(crossing*inside) - vecmin(crossing*inside + 10*(1 - inside)))
    end
    if window = 0
      let const.r0 = rate
    end
    if window = 1
      let const.r1 = rate
    end
    if window = 2
      let const.r2 = rate
    end
    let window = window + 1
  end
  if pass = 0
    let const.low_all = const.r0
    let const.low_early = const.r1
    let const.low_late = const.r2
  end
  if pass = 1
    let const.high_all = const.r0
    let const.high_early = const.r1
    let const.high_late = const.r2
  end
  setplot const
  destroy all
  let pass = pass + 1
end

let loaded_code0_mhz = low_all/1e6
let loaded_code31_mhz = high_all/1e6
let settle_code0 = abs(low_early - low_late)/low_all*100
let settle_code31 = abs(high_early - high_late)/high_all*100
let loaded_settle_pct = settle_code0
if settle_code31 > settle_code0
  let loaded_settle_pct = settle_code31
end
echo "note: code 0 reads $&low_early and $&low_late hz over the two windows, code 31 $&high_early and $&high_late hz"
echo "loaded_code0_mhz = $&loaded_code0_mhz"
echo "loaded_code31_mhz = $&loaded_code31_mhz"
echo "loaded_settle_pct = $&loaded_settle_pct"
.endc
.end
