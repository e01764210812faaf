.subckt summer vdd vss inp inn outp outn ib loop_en

* local mirror
xmdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=20 mult=20 ; 10 ua from the bias sink, 0.5 ua a finger, vdsat near 0.1 v at ss -20 c
xmtailp sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=35 mult=35 ; 17.5 ua, both tails 8 nrz minor-dac units, so the drive stops near 3.9 k2 after the 2% that full steering loses, where a slip ends with the vco's tune delay
xmtailn sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=35 mult=35
xmsourcep outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=80 mult=80 ; 40 ua, returns the fold current so the tune nodes keep the tails' common mode
xmsourcen outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=80 mult=80
xmcopy nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=20 mult=20
xmcopycas ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=4 mult=4

* folding sinks and cascodes
* the pair drains sit near 0.3 v instead of on the tune nodes (0.7 to 0.76 v), so the
* conducting side stays out of triode and the other side turns off at ff 100 c
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 2.5 ua a finger, long so the sinks hold their current as the fold nodes move
xmfoldp foldp nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; 40 ua, above both tails
xmfoldn foldn nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xmcasdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.94 v, so the fold nodes sit at 0.26 to 0.44 v
xmcasp outp ncas foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; wide, so the fold node moves little from 0 to 40 ua
xmcasn outn ncas foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* input dividers, 0.68 of the integrator output
* they attenuate and shift the pair's gates down, so the tails stay saturated over +-0.6 v
* of input at ss -20 c and the degeneration drop still fits above the fold at full steering
xrtopp inp tapp vss sky130_fd_pr__res_high_po w=0.35 l=32
xrbotp tapp vss vss sky130_fd_pr__res_high_po w=0.35 l=68 ; 100 kohm in all, 9 ua from each ota output
xrtopn inn tapn vss sky130_fd_pr__res_high_po w=0.35 l=32
xrbotn tapn vss vss sky130_fd_pr__res_high_po w=0.35 l=68

* gates cut from the dividers and held at vss while the loop is open
* the input current through the integrator's reset switches drives the ota outputs apart
* during the coarse search; held gates leave only the tails' current on the tune nodes
xminv hold loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn hold loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpassnp tapp loop_en gatep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kohm beside the divider's 22 kohm
xmpasspp tapp hold gatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpassnn tapn loop_en gaten vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpasspn tapn hold gaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdp gatep hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn gaten hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated pair, crossed so that inp above inn pushes current into outp
xmpairp foldn gatep sp sp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=2 mult=2 ; gm/id near 10, own well, about 30 ff on the divider
xmpairn foldp gaten sn sn sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=2 mult=2
xrdeg1 sp sm vss sky130_fd_pr__res_high_po w=0.69 l=36 ; 36 kohm in all, so 17.5 ua drops 0.63 v at full steering and gsum is 28 ua/v with the dividers
xrdeg2 sm sn vss sky130_fd_pr__res_high_po w=0.69 l=36

cw_sp sp vss 5f ; wire estimate
cw_sn sn vss 5f ; wire estimate
cw_gatep gatep vss 5f ; wire estimate
cw_gaten gaten vss 5f ; wire estimate
.ends summer
