vco_kv: frequency against differential tune current and tune step delay at the code nearest 12.5 mhz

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
option klu
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(supply_src) i(vtune_p) i(vtune_n)
op
let supply_level = v(supply_src)
setplot const
let supply = op1.supply_level
let target = 12.5e6
let frequency = vector(32)*0 - 1
let search = 0
let pass = 0
let result = 0
let counted = 0
let spanned = 0

* five search transients of 230 ns. every phase output's own rising edges from 90 ns are
* counted, so the window needs only a little over one period of the slowest code. the phases
* carry no sampler kickback here, and at ss their edges take more than the 3 ns that a
* rearm test on the 1 ns grid allows, so a plain crossing is counted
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
    tran 1n 230n
    linearize v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
    let points = length(time)
    let t0 = time[3,points-2]
    let t1 = time[4,points-1]
    let const.counted = 0
    let const.spanned = 0
    foreach tap 0 1 2 3 4 5 6 7
      let v0 = v(ph$tap)[3,points-2]
      let v1 = v(ph$tap)[4,points-1]
      let up = (v0 lt 0.9) and (v1 ge 0.9) and (t0 gt 90n)
      let crossing = t0 + (t1 - t0)*(0.9 - v0)/(v1 - v0 + (1 - up))
      let edges = mean(up)*length(up)
      if edges > 1.5
        let const.counted = const.counted + edges - 1
        let const.spanned = const.spanned + vecmax(crossing*up) - vecmin(crossing*up + (1 - up))
      end
    end
    let const.result = 0
    if const.spanned > 0
      let const.result = const.counted/const.spanned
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

* tune sweep at the nearest code: zero drive, then a small rising and a falling step about it
* for the tune delay, then the outer levels. each level settles for 40 ns and is then held a
* little over one period at the slowest corner. the slowest level is reached by a small step,
* because after the full swing from +0.5 v it was still 0.1% slow 40 ns later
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
alter @vtune_p[pwl] = [ 0 0.9 230n 0.9 235n 1.07 360n 1.07 365n 0.73 540n 0.73 545n 0.57 780n 0.57 785n 0.4 1160n 0.4 1165n 1.23 1300n 1.23 1305n 1.4 1410n 1.4 ]
alter @vtune_n[pwl] = [ 0 0.9 230n 0.9 235n 0.73 360n 0.73 365n 1.07 540n 1.07 545n 1.23 780n 1.23 785n 1.4 1160n 1.4 1165n 0.57 1300n 0.57 1305n 0.4 1410n 0.4 ]
tran 0.5n 1410n
set wr_singlescale
set wr_vecnames
wrdata vco_kv.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vtune_p) i(vtune_n)
.endc
