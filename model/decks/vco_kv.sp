vco_kv: frequency against differential tune current at the code nearest 12.5 mhz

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

* tune drive through six rin units a side, as in vco_tune
vtune_p tune_p_src 0 pwl(0 0.9 1 0.9)
vtune_n tune_n_src 0 pwl(0 0.9 1 0.9)
xrsum_p tune_p_src tune_p 0 sky130_fd_pr__res_high_po w=1.41 l=123
xrsum_n tune_n_src tune_n 0 sky130_fd_pr__res_high_po w=1.41 l=123
cw_tune_p tune_p 0 30f ; wire estimate
cw_tune_n tune_n 0 30f ; wire estimate

xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

* sampler edge caps and interpolation resistors as one lumped load a phase
cph0 ph0 0 0.35p
cph1 ph1 0 0.35p
cph2 ph2 0 0.35p
cph3 ph3 0 0.35p
cph4 ph4 0 0.35p
cph5 ph5 0 0.35p
cph6 ph6 0 0.35p
cph7 ph7 0 0.35p

.control
set num_threads=1
save v(xvco.a0) v(supply_src) i(vtune_p) i(vtune_n)
op
let supply_level = v(supply_src)
setplot const
let supply = op1.supply_level
let target = 12.5e6
let frequency = vector(32)*0 - 1
let search = 0
let pass = 0
let result = 0

* five search transients, each counting rising a0 edges from 150 ns
while pass < 6
  if pass < 5
    let code = search + 2^(4 - pass)
  end
  if pass = 5
    let code = search + 1
  end
  let known = 0
  if code > 31
    let known = 1
  end
  if known = 0
    if frequency[code] >= 0
      let known = 1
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
    tran 1n 450n
    linearize v(xvco.a0)
    let points = length(time)
    let before = v(xvco.a0)[0,points-5]
    let v0 = v(xvco.a0)[3,points-2]
    let v1 = v(xvco.a0)[4,points-1]
    let t0 = time[3,points-2]
    let t1 = time[4,points-1]
    let up = (before lt 0.6) and (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 150n)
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
  if pass < 5
    if frequency[code] <= target
      let search = code
    end
  end
  let pass = pass + 1
end

let nearest = search
if search < 31
  if abs(frequency[search + 1] - target) < abs(frequency[search] - target)
    let nearest = search + 1
  end
end
let f_nearest = frequency[nearest]
echo "vco_code = $&nearest"
echo "vco_code_hz = $&f_nearest"

* tune sweep at the nearest code, seven levels of differential drive, the slow ones held longest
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
alter @vtune_p[pwl] = [ 0 0.4 800n 0.4 805n 0.57 1350n 0.57 1355n 0.73 1800n 0.73 1805n 0.9 2200n 0.9 2205n 1.07 2600n 1.07 2605n 1.23 3000n 1.23 3005n 1.4 3400n 1.4 ]
alter @vtune_n[pwl] = [ 0 1.4 800n 1.4 805n 1.23 1350n 1.23 1355n 1.07 1800n 1.07 1805n 0.9 2200n 0.9 2205n 0.73 2600n 0.73 2605n 0.57 3000n 0.57 3005n 0.4 3400n 0.4 ]
tran 0.5n 3400n
set wr_singlescale
set wr_vecnames
wrdata vco_kv.dat v(xvco.a0) i(vtune_p) i(vtune_n)
.endc
