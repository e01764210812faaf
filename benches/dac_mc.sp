main dac unit current under mismatch

* supplies and clock
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
vground vss 0 0
vclock clocksource 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclock clocksource clk 50

* bias currents from cascode-class sources
ibiasn vdd ibn 10u
routn vdd ibn 20meg
ibiasp ibp vss 10u
routp ibp vss 20meg

* unit 0 steps onto vgp at the 50 ns falling edge, the rest stay on vgn
vcode codesource 0 pwl(0 0 40n 0 40.15n {vdd})
rcode codesource x0 1k
rlow1 x1 vss 1k
rlow2 x2 vss 1k
rlow3 x3 vss 1k
rlow4 x4 vss 1k
rlow5 x5 vss 1k
rlow6 x6 vss 1k
rlow7 x7 vss 1k

* virtual grounds held at 0.9 v
vgroundp vgpsource 0 0.9
rgroundp vgpsource vgp 100
vgroundn vgnsource 0 0.9
rgroundn vgnsource vgn 100

xdac vdd vss clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ibn ibp dac_main
cload0 d0 vss 10f ; minor dac inputs and wire
cload1 d1 vss 10f
cload2 d2 vss 10f
cload3 d3 vss 10f
cload4 d4 vss 10f
cload5 d5 vss 10f
cload6 d6 vss 10f
cload7 d7 vss 10f

.control
set num_threads=1
save vgp vgn d0 i(vgroundp) i(vgroundn)
* a 50 ps step limit avoids a timestep collapse at the falling clock edges
tran 20p 85n 0 50p
meas tran before avg i(vgroundp) from=25n to=45n
meas tran after avg i(vgroundp) from=65n to=85n
let unit = (before - after) * 1e6
echo "i_unit_ua = $&unit"
.endc
.end
