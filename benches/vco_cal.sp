vco_cal: coarse search by cal_ctrl, then the free-running frequency with the loop open

* supply and reference ramp up from zero in 0.2 us; the run starts with every node at zero
vsupply vdd_src 0 pwl(0 0 0.2u {vdd})
rsupply vdd_src vdd 0.2
vbench vddb 0 pwl(0 0 0.2u {vdd})
vref_src vref_in 0 pwl(0 0 0.2u 0.9)
rref vref_in vref 1k

* clock, 100 ps edges through 50 ohm, and a kit clock buffer as in the top level
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk clk_src clk 50
xclkbuf clk 0 0 vdd vdd clkq sky130_fd_sc_hd__clkbuf_4

* reset released at 0.5 us; the vco enable follows it
vrst rst_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
xbrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
xenbuf rst_n 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xbias vdd 0 vref ib_ota ib_dacn ib_dacp ib_vco ib_m2 ib_m0 ib_sum bias
xvco vdd 0 en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco
xquant vdd 0 clkq 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ x0 x1 x2 x3 x4 x5 x6 x7 f0 f1 f2 f3 f4 f5 f6 f7 fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 quantizer
* the quantizer's loop_en is held low, so fr and the minor-dac words stay at 11110000 after the
* search too. the minor dacs then draw fixed currents from the tune nodes, so each is replaced
* by its held current from the same bias output, with the rz half clocked by clkq.

* rz minor dac, four 3.125 ua units a side while clk is low
xdrz ib_m0 ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xrzsink_p rz_p ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xrzsink_n rz_n ib_m0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xrzclock clkq 0 0 vdd vdd rz_on sky130_fd_sc_hd__inv_2
xrzswitch_p tune_p rz_on rz_p 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xrzswitch_n tune_n rz_on rz_n 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* nrz minor dac, four 4.375 ua units a side
xdnrz ib_m2 ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xnrzsink_p tune_p ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xnrzsink_n tune_n ib_m2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4

* summer in its search state, loop_en low for the whole run
* its inputs take the integrator outputs' common mode from their own source, because the
* summer's input dividers draw 18 ua that would pull vref down through rref
vsum_input sum_input_src 0 pwl(0 0 0.2u 0.9)
rsum_input_p sum_input_src sum_inp 100
rsum_input_n sum_input_src sum_inn 100
xsum vdd 0 sum_inp sum_inn tune_p tune_n ib_sum 0 summer

* main dac receivers of the bias stand in as diodes
xdn ib_dacn ib_dacn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp ib_dacp ib_dacp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration logic through d_cosim, kit buffers on its outputs
aadc [rst_n clkq f7 f6 f5 f4 f3 f2 f1 f0] [drst dclk df7 df6 df5 df4 df3 df2 df1 df0] tologic
* one threshold, because a band between two gives unknown, and 0 to x to 1 is two rising edges
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [drst dclk df7 df6 df5 df4 df3 df2 df1 df0] [derr ddone dloop dcb4 dcb3 dcb2 dcb1 dcb0] calctrl
.model calctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
adac [derr ddone dloop dcb4 dcb3 dcb2 dcb1 dcb0] [aerr adone aloop acb4 acb3 acb2 acb1 acb0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xberr aerr 0 0 vddb vddb cal_error sky130_fd_sc_hd__buf_1
xbdone adone 0 0 vddb vddb cal_done sky130_fd_sc_hd__buf_1
xbloop aloop 0 0 vddb vddb loop_en sky130_fd_sc_hd__buf_1
xbcb4 acb4 0 0 vddb vddb cb4 sky130_fd_sc_hd__buf_1
xbcb3 acb3 0 0 vddb vddb cb3 sky130_fd_sc_hd__buf_1
xbcb2 acb2 0 0 vddb vddb cb2 sky130_fd_sc_hd__buf_1
xbcb1 acb1 0 0 vddb vddb cb1 sky130_fd_sc_hd__buf_1
xbcb0 acb0 0 0 vddb vddb cb0 sky130_fd_sc_hd__buf_1

* wire estimates and unused outputs
cw_tune_p tune_p 0 25f
cw_tune_n tune_n 0 25f
cx0 x0 0 10f
cx1 x1 0 10f
cx2 x2 0 10f
cx3 x3 0 10f
cx4 x4 0 10f
cx5 x5 0 10f
cx6 x6 0 10f
cx7 x7 0 10f

.control
set num_threads=1
* an xspice a device drops trtol from 7 to 1 for the whole circuit. the bridges here only
* pass logic levels, so trtol goes back to ngspice's default (runs/xtrtol_shift.txt)
set xtrtol=7
* klu and a looser reltol keep the long runs inside the ci time. make solver-shift records
* the shift of the adc_fixed figures against ngspice's defaults (runs/solver_shift.txt).
option klu reltol=3e-3
save xvco.a0 cal_done cal_error cb4 cb3 cb2 cb1 cb0 rst_n clkq
tran 1n 9.4u uic

* search time from reset release, then twelve vco periods 0.3 us after it, taken on ring node
* a0 because sampler kickback puts extra crossings on the phase outputs
meas tran tdone when v(cal_done)=0.9 rise=1
let cal_time_us = (tdone - 0.5001u)*1e6
echo "cal_time_us = $&cal_time_us"

* clock edges from the reset release to cal_done, counting the first and the one that sets it
meas tran trelease when v(rst_n)=0.9 rise=1
meas tran tfirst_clock when v(clkq)=0.9 rise=1 td=$&trelease
let cal_clocks = floor((tdone - tfirst_clock)/20n) + 1
echo "cal_clocks = $&cal_clocks"
let tstart = tdone + 0.3u
meas tran tfirst when v(xvco.a0)=0.9 rise=1 td=$&tstart
meas tran tlast when v(xvco.a0)=0.9 rise=13 td=$&tstart
let freq_error_pct = (12/(tlast - tfirst)/12.5e6 - 1)*100
echo "freq_error_pct = $&freq_error_pct"
let code = (v(cb4)[length(v(cb4))-1] gt 0.9)*16 + (v(cb3)[length(v(cb3))-1] gt 0.9)*8 + (v(cb2)[length(v(cb2))-1] gt 0.9)*4 + (v(cb1)[length(v(cb1))-1] gt 0.9)*2 + (v(cb0)[length(v(cb0))-1] gt 0.9)
echo "cal_code = $&code"
meas tran error_flag find v(cal_error) at=9.3u
rusage trantime
.endc
.end
