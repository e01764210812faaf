.subckt summer vdd vss inp inn outp outn ib loop_en

* local mirror, 8 units of 1.25 ua in the diode
xmdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=70.4 l=2 ad=20.4 as=20.4 pd=141.4 ps=141.4 ; near weak inversion, so the tails saturate at about 0.15 v

* tails, 14 units each
xmtailp sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=123.2 l=2 ad=35.7 as=35.7 pd=247 ps=247 ; 17.5 ua, so the drive limits at 8 nrz minor-dac units (4.0 k2), above the 3.6 k2 of 90% full scale
xmtailn sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=123.2 l=2 ad=35.7 as=35.7 pd=247 ps=247

* degenerated pair, crossed so that inp above inn pushes current into outp
* the gates sit at the integrator's 0.9 v common mode, so the pair's source-gate voltage
* sets the tail headroom. at ss, 1.71 v and -20 c a 6/0.5 pair left 0.08 v and the tails in
* triode, which doubled the transconductance
xmpairp outn inp sp sp sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.9 as=13.9 pd=96.6 ps=96.6 ; weak inversion at the shortest lvt length, 0.31 v of tail headroom at ss, own well
xmpairn outp inn sn sn sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.9 as=13.9 pd=96.6 ps=96.6
xrdeg1 sp sm vss sky130_fd_pr__res_high_po w=0.69 l=64 ; about 62 kohm in all, gsum 27.4 ua/v at tt as before
xrdeg2 sm sn vss sky130_fd_pr__res_high_po w=0.69 l=64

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
