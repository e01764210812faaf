.subckt summer vdd vss inp inn outp outn ib loop_en

* local mirror
xmdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=20 mult=20 ; 10 ua from the bias sink, 0.5 ua a finger, vdsat near 0.1 v at ss -20 c
xmtailp sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=37 mult=37 ; 18.5 ua, so the drive stops at 2 tails less one sense current, 3.84 to 3.92 k2 over the corners
xmtailn sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=37 mult=37
xmsourcep outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=112 mult=112 ; 56 ua, the fold current and 16 ua more for the minor dacs' sinks, so the vco's tune gates carry about 42 ua at rest, near the 44 ua of its tune diode's density
xmsourcen outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=112 mult=112
xmcopy nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=20 mult=20
xmcopycas ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=4 mult=4
xmsensep up ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5 ; 2.5 ua, the sense current the loop holds
xmsensen un ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5
xmshiftp shiftp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=15 mult=15 ; 7.5 ua through the shift resistor
xmshiftn shiftn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=15 mult=15

* folding sinks and cascodes
* the shunt drains sit near 0.3 v instead of on the tune nodes (0.7 to 0.76 v), so the
* conducting side stays out of triode and the other side turns off at ff 100 c
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 2.5 ua a finger, long so the sinks hold their current as the fold nodes move
xmfoldp foldp nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; 40 ua, above both tails
xmfoldn foldn nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xmcasdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.94 v, so the fold nodes sit at 0.26 to 0.44 v
xmcasp outp ncas foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; wide, so the fold node moves little from 0 to 40 ua
xmcasn outn ncas foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* input dividers, 0.4 of the integrator output
* they attenuate and shift the sense gates down, so the tails stay saturated over +-0.6 v of
* input at ss -20 c. 50 kohm in all draws 18 ua from each ota output
xrtopp inp tapp vss sky130_fd_pr__res_high_po w=0.35 l=30
xrbotp tapp vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xrtopn inn tapn vss sky130_fd_pr__res_high_po w=0.35 l=30
xrbotn tapn vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* level shift of the sense gates
* 7.5 ua through 20 kohm puts each sense gate 0.15 v above its cascode's gate, so the sense
* device keeps a fixed drain-source voltage while its source follows the input. the current
* returns through the divider, where it only lifts the common mode of both taps.
xrshiftp shiftp tapp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrshiftn shiftn tapn vss sky130_fd_pr__res_high_po w=0.35 l=20

* gates cut from the dividers and held at vss while the loop is open
* the input current through the integrator's reset switches drives the ota outputs apart
* during the coarse search; held gates leave only the tails' current on the tune nodes
xminv hold loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn hold loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpassnp tapp loop_en gatep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kohm beside the divider's 12 kohm, and no dc current
xmpasspp tapp hold gatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpassnn tapn loop_en gaten vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpasspn tapn hold gaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdp gatep hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn gaten hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspassnp shiftp loop_en sgatep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; after the shift resistor, so the shift current never flows through a switch
xmspasspp shiftp hold sgatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmspassnn shiftn loop_en sgaten vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspasspn shiftn hold sgaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsholdp sgatep hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsholdn sgaten hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense followers at a held current
* each source follows its gate at a fixed vsg, so the degeneration sees the divided input
* itself. the cascode's gate is the unshifted tap, which holds the sense drain 0.15 v plus
* the two vsg's difference below the source
xmsensefp kp sgatep sp sp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion at 2.5 ua, vdsat near 0.1 v at ff 100 c
xmsensefn kn sgaten sn sn sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsensecp dp gatep kp kp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsensecn dn gaten kn kn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense current mirrored against its source onto the shunt gate
* the diode and its copy are degenerated for less current noise into the tune nodes
xmdiodep dp dp dsp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, so the mirror pole sits far above the loop's crossing
xmdioden dn dn dsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmirrorp up dp msp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; not cascoded: a cascode here gains 3 db of hd3 but leaves gmin and source stepping without an operating point under ngbehavior=hsa
xmmirrorn un dn msn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdiodep dsp vss vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm, 25 mv, so the sense cascode keeps its headroom at ff 100 c
xrdioden dsn vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xrmirrorp msp vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xrmirrorn msn vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xcup up vss sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84 ; 49.8 ff at tt, with the shunt gate 6.5 to 7.8 ns to half a step into the vco's tune inputs and 5 to 10% overshoot at tt, ss -20 c and ff 100 c
xcun un vss sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84

* shunts, crossed so that inp above inn pushes current into outp
* each carries its tail less the sense current less the degeneration current
xmshuntp foldn up sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; 0 to 34.5 ua
xmshuntn foldp un sn sn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xrdeg1 sp sm vss sky130_fd_pr__res_high_po w=0.69 l=24.6 ; 24.6 kohm in all, gsum 2 x 0.4 / 24.6 kohm = 32.5 ua/v, 32.2 at tt, for k1 of 0.29 on the drawn vco
xrdeg2 sm sn vss sky130_fd_pr__res_high_po w=0.69 l=24.6

cw_sp sp vss 5f ; wire estimate
cw_sn sn vss 5f ; wire estimate
cw_gatep gatep vss 5f ; wire estimate
cw_gaten gaten vss 5f ; wire estimate
cw_sgatep sgatep vss 5f ; wire estimate
cw_sgaten sgaten vss 5f ; wire estimate
.ends summer
