vco_isf: the ring's phase answer to steps of one nrz code on its tune nodes, against the ring's phase at the step

* supply
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
cdecouple vdd 0 1n

* vco at the code of vco_kv, loaded by the quantizer's input network as in ring_phases
ireference reference 0 10u
xmreference reference reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmcopy ib_vco reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
cw_vco ib_vco 0 20f ; wire estimate
vcode0 code0_src 0 {vdd*code_bit0}
vcode1 code1_src 0 {vdd*code_bit1}
vcode2 code2_src 0 {vdd*code_bit2}
vcode3 code3_src 0 {vdd*code_bit3}
vcode4 code4_src 0 {vdd*code_bit4}
rcode0 code0_src cb0 1k
rcode1 code1_src cb1 1k
rcode2 code2_src cb2 1k
rcode3 code3_src cb3 1k
rcode4 code4_src cb4 1k
venable enable_src 0 pwl(0 0 20n 0 20.15n {vdd})
renable enable_src en 1k
vtune tune_src 0 0.9
xrsum_p tune_src tune_p 0 sky130_fd_pr__res_high_po w=1.41 l=123
xrsum_n tune_src tune_n 0 sky130_fd_pr__res_high_po w=1.41 l=123
cw_tune_p tune_p 0 30f ; wire estimate
cw_tune_n tune_n 0 30f ; wire estimate

* one unit of the nrz minor dac steered from one tune node to the other at the step times of
* model/blocks.py (ISF_STEPS, the last at 11.51 us), written by the bench as istep_p and istep_n
* into the include vco_isf_steps.sp

xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
cw_ph0 ph0 0 8f ; wire estimate
cw_ph1 ph1 0 8f ; wire estimate
cw_ph2 ph2 0 8f ; wire estimate
cw_ph3 ph3 0 8f ; wire estimate
cw_ph4 ph4 0 8f ; wire estimate
cw_ph5 ph5 0 8f ; wire estimate
cw_ph6 ph6 0 8f ; wire estimate
cw_ph7 ph7 0 8f ; wire estimate

* the quantizer's edge capacitors and resistor pairs, taken from its netlist by the bench,
* with the sampler gates as capacitors: its clocked devices made the run five times longer
xnetwork 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 direct0 direct0b mid0 mid0b direct1 direct1b mid1 mid1b
+ direct2 direct2b mid2 mid2b direct3 direct3b mid3 mid3b quantizer_network
.subckt sampler_gate inp inn
cinp inp 0 3f ; input device in precharge, estimate
cinn inn 0 3f
.ends
xgate0 direct0 direct0b sampler_gate
xgate1 mid0 mid0b sampler_gate
xgate2 direct1 direct1b sampler_gate
xgate3 mid1 mid1b sampler_gate
xgate4 direct2 direct2b sampler_gate
xgate5 mid2 mid2b sampler_gate
xgate6 direct3 direct3b sampler_gate
xgate7 mid3 mid3b sampler_gate

.control
set num_threads=1
option klu
save v(direct0) v(direct0b) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
tran 0.25n 11620n
set wr_singlescale
set wr_vecnames
wrdata vco_isf.dat v(direct0) v(direct0b) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
