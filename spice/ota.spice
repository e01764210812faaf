.subckt ota vdd vss inp inn outp outn vcm ib

* local bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 10 ua at gm/id 12, pin near 0.73 v

* first stage
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=34 l=1 ad=9.86 as=9.86 pd=68.6 ps=68.6 ; 100 ua, ten diodes
xm1 o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6 ; gm/id 15 at 50 ua
xm2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6
xm3 o1p cmc vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.6 ps=44.6 ; gm/id 10 at 50 ua, short so the cmfb pole stays high
xm4 o1n cmc vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.6 ps=44.6

* second stage
xm5 outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=301 ps=301 ; gm/id 12 at 220 ua
xm6 outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=301 ps=301
xm7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=68 l=1 ad=19.7 as=19.7 pd=137 ps=137 ; twenty diode widths, 220 ua because the wide device runs rich
xm8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=68 l=1 ad=19.7 as=19.7 pd=137 ps=137

* miller compensation
xrzp o1p zp vss sky130_fd_pr__res_high_po w=1.41 l=3.1 ; 1 kohm, moves the zero into the left half plane
xrzn o1n zn vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; 1.1 pf, gbw 70 mhz at ss and 100 c
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* common-mode sense
xrsp outp ncm vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, light beside rsum
xrsn outn ncm vss sky130_fd_pr__res_high_po w=0.35 l=100
xcsp outp ncm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf, keeps the sense flat past the crossing
xcsn outn ncm sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode amplifier
xmctail ctail ib vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 ad=3.94 as=3.94 pd=27.8 ps=27.8 ; 40 ua, four diodes
xm9 cmd ncm ctail vss sky130_fd_pr__nfet_01v8_lvt w=12.4 l=1 ad=3.6 as=3.6 pd=25.4 ps=25.4 ; gm/id 15 at 20 ua
xm10 cmr vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=12.4 l=1 ad=3.6 as=3.6 pd=25.4 ps=25.4
xm11 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.5 ad=2.55 as=2.55 pd=18.2 ps=18.2 ; m3 and m4 mirror it 2.5 times
xm12 cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.5 ad=2.55 as=2.55 pd=18.2 ps=18.2

* loop break for stability benches, 0 v in operation
vprobe_cm cmc cmd dc 0 ac 0
cw_cmc cmc vss 10f ; wire estimate
.ends ota
