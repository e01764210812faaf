# Comparison in a control line voided the calibration benches

The first whole signoff run voided every adc_cal and vco_cal run with "ambiguous output redirect" and left an empty file named `0.9)*16` in each run folder. The line that turns the coarse bits into cal_code compared voltages with `>`, which ngspice's control language reads as an output redirection. The comparison now uses `gt`, checked in a short deck that printed the expected code.
