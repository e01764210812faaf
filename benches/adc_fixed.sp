adc_fixed: converter with the coarse bits held, loop opened then closed, five dc inputs
.include spice/integrator.spice
.include spice/nipringadc.spice

* schedule, in clocks of 20 ns. a window after a step in lock waits 24 clocks and one after the
* loop closes waits 120, because a close at 90% of full scale slips for up to about 75 clocks at tt
* while the integrator unwinds. each window counts 96 and leaves 2 spare.
* the loop closes 3 us after the supply ramp because the main-dac gate line takes about 2 us to charge.
* it opens again for 0.2 us as the input steps to +0.45 V, so both ends of the range start from an open loop
.param tclk=20n tclose=3u tsettle={24*tclk} tacquire={120*tclk} tcount={96*tclk} tspare={2*tclk} topen=0.2u
.param tstep1={tclose+tacquire+tcount+tspare} tstep2={tstep1+tsettle+tcount+tspare}
.param tstep3={tstep2+tsettle+tcount+tspare} treopen={tstep3+tsettle+tcount+tspare}
* after the +0.45 V window the input overloads to +0.7 V for 25 clocks and returns to +0.25 V,
* where the loop must lock again
.param toverload={treopen+topen+tacquire+tcount+tspare} tback={toverload+25*tclk}
.param cb4v=1 cb3v=0 cb2v=0 cb1v=0 cb0v=0

* supply and reference ramp up from zero in 0.2 us; the run starts with every node at zero
vsupply vdd_src 0 pwl(0 0 0.2u {vdd})
rsupply vdd_src vdd 0.2
vbench vddb 0 pwl(0 0 0.2u {vdd})
vref_src vref_in 0 pwl(0 0 0.2u 0.9)
rref vref_in vref 1k

* clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n {tclk})
rclk clk_src clk 50

* input: -0.45, -0.25, 0, +0.25 and +0.45 V differential around 0.9 V, 10 ns steps through 50 ohm.
* the outer two are 90% of full scale and only hold the input range
vinp inp_src 0 pwl(0 0.675 {tstep1} 0.675 {tstep1+10n} 0.775 {tstep2} 0.775 {tstep2+10n} 0.9
+ {tstep3} 0.9 {tstep3+10n} 1.025 {treopen} 1.025 {treopen+10n} 1.125
+ {toverload} 1.125 {toverload+10n} 1.25 {tback} 1.25 {tback+10n} 1.025)
vinn inn_src 0 pwl(0 1.125 {tstep1} 1.125 {tstep1+10n} 1.025 {tstep2} 1.025 {tstep2+10n} 0.9
+ {tstep3} 0.9 {tstep3+10n} 0.775 {treopen} 0.775 {treopen+10n} 0.675
+ {toverload} 0.675 {toverload+10n} 0.55 {tback} 0.55 {tback+10n} 0.775)
rinp inp_src inp 50
rinn inn_src inn 50

* enable after 0.5 us, loop closed at tclose and again after the reopening, through kit buffers
* the coarse bits are static, so a source resistance holds them
vrst rst_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vloop loop_src 0 pwl(0 0 {tclose} 0 {tclose+200p} {vdd} {treopen} {vdd} {treopen+200p} 0
+ {treopen+topen} 0 {treopen+topen+200p} {vdd})
vcb4 cb4_src 0 {cb4v*vdd}
vcb3 cb3_src 0 {cb3v*vdd}
vcb2 cb2_src 0 {cb2v*vdd}
vcb1 cb1_src 0 {cb1v*vdd}
vcb0 cb0_src 0 {cb0v*vdd}
xbrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
xbloop loop_src 0 0 vddb vddb loop_en sky130_fd_sc_hd__buf_1
rcb4 cb4_src cb4 1k
rcb3 cb3_src cb3 1k
rcb2 cb2_src cb2 1k
rcb1 cb1_src cb1 1k
rcb0 cb0_src cb0 1k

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
* klu and a looser reltol keep the long runs inside the ci time. make solver-shift records
* the shift of the adc_fixed figures against ngspice's defaults (runs/solver_shift.txt).
option klu reltol=3e-3
save d0 d1 d2 d3 d4 d5 d6 d7 inp inn vdd vsupply#branch
* times below follow the schedule parameters: windows start at 5.401, 7.841, 10.281, 12.721 and
* 17.281 us, and after the overload at 22.141 us
tran 1n 24.1u uic

* power over the -0.25, 0 and +0.25 V windows
meas tran isupply avg vsupply#branch from=7.841u to=14.641u
meas tran vsupply_avg avg v(vdd) from=7.841u to=14.641u
let power_mw = -isupply*vsupply_avg*1e3
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(inp) v(inn)
rusage trantime
.endc
.end
