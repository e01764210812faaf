# Calibration clock counted twice

vco_cal at tt 27 C reported cal_done 201 clocks after the reset release instead of 362, and the search ended at code 13 where vco_tune puts the nearest code near 17.

The adc_bridge in front of cal_ctrl had in_low = 0.6 V and in_high = 1.2 V. An input between the two thresholds is unknown, so a clock edge with a time point inside that band reaches Icarus as 0 to x to 1, and Verilog counts both steps as rising edges. Part of the clocks were counted twice, so every settle and count phase was short and the counts were wrong.

A bench of the clock path alone (kit clkbuf_4 driven through 50 ohm with 100 ps edges, the bridge, cal_ctrl through d_cosim, a fixed f word) confirmed it: cal_done rose 180.1 clocks after the release with the two thresholds and 361.1 clocks with one.

The bridges of adc_cal and vco_cal now have a single threshold at half the supply (in_low = in_high = vdd/2).
