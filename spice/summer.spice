.subckt summer vdd vss inp inn outp outn ib loop_en

* local mirror, 8 units of 1.25 ua in the diode
xmdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=2 ad=5.10 as=5.10 pd=35.8 ps=35.8 ; gm/id 10 at l 2, 10 ua from the bias sink

* tails, 14 units each
xmtailp sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=30.8 l=2 ad=8.93 as=8.93 pd=62.2 ps=62.2 ; 17.5 ua, so the drive limits at 8 nrz minor-dac units (4.0 k2), above the 3.6 k2 of 90% full scale
xmtailn sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=30.8 l=2 ad=8.93 as=8.93 pd=62.2 ps=62.2

* degenerated pair, crossed so that inp above inn pushes current into outp
xmpairp outn inp sp sp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; gm/id 10, own well
xmpairn outp inn sn sn sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrdeg1 sp sm vss sky130_fd_pr__res_high_po w=0.69 l=62 ; 60 kohm in all, 2/gm adds about 23 kohm
xrdeg2 sm sn vss sky130_fd_pr__res_high_po w=0.69 l=62

* input short while the loop is open
* the integrator outputs carry the input current through the reset switches, which would
* otherwise shift the vco during the coarse search
xminv hold loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn hold loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmshortn inp hold inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmshortp inp loop_en inn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_sp sp vss 5f ; wire estimate
cw_sn sn vss 5f ; wire estimate
.ends summer
