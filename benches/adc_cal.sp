adc_cal: converter with cal_ctrl, reset release, coarse search, loop closed, three dc inputs
.include spice/integrator.spice
.include spice/nipringadc.spice

* schedule: reset released at 0.5 us, cal_done 362 clocks later at 7.74 us, then in
* clocks of 20 ns: 24 to settle, 96 counted
.param tclk=20n tclose=7.74u tseg={120*tclk}

* supply and reference ramp up from zero in 0.2 us; the run starts with every node at zero
vsupply vdd_src 0 pwl(0 0 0.2u {vdd})
rsupply vdd_src vdd 0.2
vbench vddb 0 pwl(0 0 0.2u {vdd})
vref_src vref_in 0 pwl(0 0 0.2u 0.9)
rref vref_in vref 1k

* clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n {tclk})
rclk clk_src clk 50

* input: -0.25, 0 and +0.25 V differential around 0.9 V, 10 ns steps through 50 ohm
vinp inp_src 0 pwl(0 0.775 {tclose+tseg} 0.775 {tclose+tseg+10n} 0.9 {tclose+2*tseg} 0.9 {tclose+2*tseg+10n} 1.025)
vinn inn_src 0 pwl(0 1.025 {tclose+tseg} 1.025 {tclose+tseg+10n} 0.9 {tclose+2*tseg} 0.9 {tclose+2*tseg+10n} 0.775)
rinp inp_src inp 50
rinn inn_src inn 50

* reset from the bench; calibration logic through d_cosim, kit buffers on its outputs
vrst rst_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
xbrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
aadc [rst_n clk f7 f6 f5 f4 f3 f2 f1 f0] [drst dclk df7 df6 df5 df4 df3 df2 df1 df0] tologic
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

xadc vdd 0 inp inn vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ loop_en cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 f5 f6 f7 nipringadc

* next-stage load on the output word
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cf0 f0 0 10f
cf1 f1 0 10f
cf2 f2 0 10f
cf3 f3 0 10f
cf4 f4 0 10f
cf5 f5 0 10f
cf6 f6 0 10f
cf7 f7 0 10f

.control
set num_threads=1
* an xspice a device drops trtol from 7 to 1 for the whole circuit. the bridges here only
* pass logic levels, so trtol goes back to ngspice's default (runs/xtrtol_shift.txt)
set xtrtol=7
* klu and a looser reltol keep the long runs inside the ci time. make solver-shift records
* the shift of the adc_fixed figures against ngspice's defaults (runs/solver_shift.txt).
option klu reltol=3e-3
save d0 d1 d2 d3 d4 d5 d6 d7 inp inn cal_done cb4 cb3 cb2 cb1 cb0
* times below follow the schedule parameters: windows start at 8.221, 10.621 and 13.021 us
tran 1n 14.98u uic

meas tran tdone when v(cal_done)=0.9 rise=1
let cal_time_us = (tdone - 0.5001u)*1e6
echo "cal_time_us = $&cal_time_us"
let code = (v(cb4)[length(v(cb4))-1] gt 0.9)*16 + (v(cb3)[length(v(cb3))-1] gt 0.9)*8 + (v(cb2)[length(v(cb2))-1] gt 0.9)*4 + (v(cb1)[length(v(cb1))-1] gt 0.9)*2 + (v(cb0)[length(v(cb0))-1] gt 0.9)
echo "cal_code = $&code"

set wr_singlescale
set wr_vecnames
wrdata codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp) v(inn)
rusage trantime
.endc
.end
