coarse_carry: error of the vco's 01111 to 10000 coarse step from the units' mismatch

* the vco's unit diode and its five coarse groups, each group one instance with
* mult equal to m, as spice/vco.spice writes them, so each draws the mismatch of its sum
vdrain drain 0 0.5
iunit 0 unit 11.2u
xmunit unit unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xmcoarse0 d0 unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcoarse1 d1 unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmcoarse2 d2 unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmcoarse3 d3 unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmcoarse4 d4 unit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
vbit0 drain d0 0
vbit1 drain d1 0
vbit2 drain d2 0
vbit3 drain d3 0
vbit4 drain d4 0

.control
set num_threads=1
op

* the step in units of the mean unit of the array
let low = i(vbit0) + i(vbit1) + i(vbit2) + i(vbit3)
let unit_mean = (low + i(vbit4))/31
let carry_error_pct = 100*(i(vbit4) - low - unit_mean)/unit_mean
echo "carry_error_pct = $&carry_error_pct"
.endc
.end
