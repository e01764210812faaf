Run times
=========

Every figure below is the wall time of one ngspice run on the 8-core
development machine, with each run on one thread.

Whole signoff run
-----------------

The whole signoff run of commit 84991f8 in a clean clone (the first run of
.ci/run) started its eight longest runs together. For its first 20 minutes the
machine also carried about 18 other ngspice runs, so the figures are longer than
an unloaded run would give. The run was stopped after adc_fixed finished,
because its adc_cal and vco_cal runs were void (a control line used ``>``,
which ngspice reads as an output redirection) and the VCO benches had been moved out
of the CI configuration.

==============  ======================  ===========================================
Bench           Wall time of one run    State
==============  ======================  ===========================================
adc_fixed (tt)  55 min                  finished, 11.16 us with reltol 3e-3
adc_cal         over 48 min             stopped unfinished, void in any case
vco_cal         47 min                  finished at tt (-20, 27, 100 C) but void, 9.4 us
ota_ac          seconds                 not reached in that run
bias_loop       seconds                 not reached in that run
dac_mc          about 20 s a sample     not reached in that run
==============  ======================  ===========================================

Single benches
--------------

``make time-ss`` (runs/time_ss.txt) timed the first 1 us of the adc_fixed
transient at ss: 212 s of transient analysis and 15,560 iterations, with the
machine otherwise loaded by seven runs. That microsecond holds the supply ramp
and the open loop, so a closed-loop microsecond costs more. The tt run of
adc_fixed above took 55 minutes for 11.16 us.

The VCO benches take longer than the CI time allows at every corner and
temperature (9 runs each): vco_cal runs 9.4 us of the VCO, quantizer, minor
DACs, bias and cal_ctrl, vco_tune up to ten transients of the VCO with its
quantizer load, and startup 18 us of the bias and three VCOs. They run through
``make vco-benches`` instead. adc_cal (14.9 us of the whole converter) runs there
too for now: its first runs at tt, ss and ff, three at once on an otherwise
quiet machine, had not finished after 65 minutes.
