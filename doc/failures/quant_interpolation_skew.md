# Interpolated thresholds lag at ss

The quant_sweep bench at ss (1.71 V, -20 C, resistors and MIM high) put the mean error of the eight interpolated thresholds 7.7 degrees later than that of the eight direct ones (1.5 degrees at tt, 0.9 degrees the other way at ff). The output levels therefore alternate between about 31 and 14 degrees of phase (22 and 10 or 11 clocks of the 128-clock turn), and threshold_error_deg reads 8.0 degrees (2.6 at tt, 2.4 at ff). Because the skew repeats every 45 degrees, it survives the rotation of the sampled phase in lock and stays in band: folded_error_deg, the largest error of the mean of thresholds j, j + 4, j + 8 and j + 12, is 4.4 degrees at ss against 0.9 at tt and ff.

A probe run with the same drive shows that the averaged pair itself is late. The difference mid0 - mid0b crosses zero 4.3 degrees after the midpoint between the crossings of ph0 - ph4 and ph1 - ph5 at ss, and 0.6 degrees after it at tt. The phase outputs swing only 0.65 to 1.66 V at ss (0.45 to 1.67 V at tt), and the sampler precharge kicks the averaged nodes to 1.75 V at ss, above the 1.71 V supply, so the 50 kOhm network is not forming the average of two clean edges. Whether the lag comes from the network's time constant with the sampler input and its kickback, or from the starved output drivers at -20 C, has not been separated yet.

The fix belongs with the VCO output redesign. The phase outputs need enough drive to hold the averaging network at its nominal average, or the interpolation has to move into the samplers (a second input pair per side), which puts no DC load on the phase outputs. Either way, quant_sweep at ss is the check.
