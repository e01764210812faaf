.subckt summer vdd vss inp inn outp outn ib

* local mirror, 8 units of 1.25 ua in the diode
xmdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=2 ad=5.10 as=5.10 pd=35.8 ps=35.8 ; gm/id 10 at l 2, 10 ua from the bias sink

* tails, 7 units each
xmtailp sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=2 ad=4.47 as=4.47 pd=31.4 ps=31.4 ; 8.75 ua, so the drive limits at 7 minor-dac units
xmtailn sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=2 ad=4.47 as=4.47 pd=31.4 ps=31.4

* degenerated pair, crossed so that inp above inn pushes current into outp
xmpairp outn inp sp sp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; gm/id 10, own well
xmpairn outp inn sn sn sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrdeg1 sp sm vss sky130_fd_pr__res_high_po w=0.69 l=62 ; 60 kohm in all, 2/gm adds about 23 kohm
xrdeg2 sm sn vss sky130_fd_pr__res_high_po w=0.69 l=62

cw_sp sp vss 5f ; wire estimate
cw_sn sn vss 5f ; wire estimate
.ends summer
