.subckt integrator vdd vss inp inn vgp vgn outp outn vcm ib loop_en

* input resistors
xrinp inp vgp vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5.00 kohm at tt
xrinn inn vgn vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* cint, 9 units of 0.5 pf per side, k1 of 0.3 with the summer and vco gains
xcintp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp9 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn9 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* reset switches, closed while loop_en is low
xminvp reset loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn reset loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmswpn vgp reset outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kohm with the pmos at 0.9 v
xmswpp vgp loop_en outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmswnn vgn reset outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswnp vgn loop_en outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* loop break for stability benches, 0 v in operation
vprobe_p ota_inp vgp dc 0 ac 0
vprobe_n ota_inn vgn dc 0 ac 0

xota vdd vss ota_inp ota_inn outp outn vcm ib ota

cw_vgp vgp vss 20f ; wire estimate
cw_vgn vgn vss 20f ; wire estimate
cw_outp outp vss 20f ; wire estimate
cw_outn outn vss 20f ; wire estimate
.ends integrator
