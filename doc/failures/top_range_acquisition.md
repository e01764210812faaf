# Loop closed at 90% of full scale slips before it locks

With the folded summer (commit d05999b, drive bound 4.05 k2 at tt), adc_fixed at tt on the schematic VCO read range_code_error 1.22 at -0.45 V (`signoff sim signoff/nipringadc.toml adc_fixed --corner tt`, schedule of commit d7c0af4). The +0.45 V side held at -0.002 code, but it was reached by a step from +0.25 V in lock, while the -0.45 V window followed the first close of the loop.

The sampled codes after that close show the cause. The loop slips for about 73 clocks (the code runs 8, 7, 4, 1, 1, 1, 2, 3, 4, 6, 7, 4, 0, ... through the detector's levels) and then locks at codes 0 and 1, with a mean near 0.4. The window started 24 clocks after the close, so two thirds of it were slips. The loop model (scripts/loop_coefficients.py) locks within 24 clocks from every start phase at bounds of 3.9 to 4.1 k2, because it clamps the integrator state at the drive bound. In the transistors the OTA keeps integrating past the point where the summer saturates, so after each slip the integrator must unwind before the drive leaves its bound.

## Fix

adc_fixed now opens and closes the loop again as the input steps to +0.45 V, so both ends of dc_range start from an open loop, and every window that follows a close of the loop (-0.45 V, +0.45 V and the relock after the overload) starts 120 clocks after it instead of 24. The windows after a step in lock keep 24 clocks. The acquisition time at 90% of full scale is a property of the converter and is stated in the README.
