front_offset: input-referred offset of the integrator and main dac at zero input, loop open
.include spice/integrator.spice

* supplies, reference and clock
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1
vreference ref_src 0 0.9
rreference ref_src vref 1k
vclock clock_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50
venable enable_src 0 {vdd}
renable enable_src loop_en 1k
cw_vref vref 0 20f ; wire estimate
cw_loop_en loop_en 0 10f ; wire estimate

* bias cell with the outputs that the front end does not use into diodes
xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m2 ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_m0 ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xd_sum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 m=10 mult=10
cw_ib_ota ib_ota 0 10f ; wire estimate
cw_ib_dacn ib_dacn 0 10f ; wire estimate
cw_ib_dacp ib_dacp 0 10f ; wire estimate

* servo in place of the converter loop
* the inputs sit at the common mode with minus twice the integrator's differential output
* between them, so the integrator stops where the input cancels the offset. the servo loop crosses near 14 mhz,
* well inside the ota bandwidth, and settles in about 11 ns.
vcommon common 0 0.9
einp inp_src common outn outp 1
einn inn_src common outp outn 1
rinp inp_src inp 50
rinn inn_src inn 50
cw_inp inp 0 20f ; wire estimate
cw_inn inn 0 20f ; wire estimate

xint vdd 0 inp inn vgp vgn outp outn vref ib_ota loop_en integrator

* zero-input pattern, units 0 to 3 against units 4 to 7, toggling every clock
vxa xa_src 0 pulse(0 {vdd} 8n 100p 100p 19.9n 40n)
vxb xb_src 0 pulse({vdd} 0 8n 100p 100p 19.9n 40n)
rx0 xa_src x0 1k
rx1 xa_src x1 1k
rx2 xa_src x2 1k
rx3 xa_src x3 1k
rx4 xb_src x4 1k
rx5 xb_src x5 1k
rx6 xb_src x6 1k
rx7 xb_src x7 1k

xdac vdd 0 clk x0 x1 x2 x3 x4 x5 x6 x7 d0 d1 d2 d3 d4 d5 d6 d7 vgp vgn ib_dacn ib_dacp dac_main
cw_vgp vgp 0 20f ; wire estimate
cw_vgn vgn 0 20f ; wire estimate
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f

.control
set num_threads=1
save inp inn outp outn vgp vgn
* the dac asymmetry is part of this offset, so the transient uses the tolerances of dac_asymmetry
option method=gear trtol=0.3 reltol=1e-4
tran 1n 246n

* four clocks after eight of settling, read at the pins
let pins = v(inp) - v(inn)
let out_common = (v(outp) + v(outn))/2
let vg_common = (v(vgp) + v(vgn))/2
meas tran null_early avg pins from=165.05n to=205.05n
meas tran null_late avg pins from=205.05n to=245.05n
meas tran null avg pins from=165.05n to=245.05n
meas tran out_cm avg out_common from=165.05n to=245.05n
meas tran vg_cm avg vg_common from=165.05n to=245.05n
let offset = -null*1e3
let settling = (null_late - null_early)*1e3
echo "note: output common mode $&out_cm v, virtual-ground common mode $&vg_cm v, change over the last two clocks $&settling mv"
echo "offset_mv = $&offset"
.endc
.end
