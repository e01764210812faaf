# Loop closed at 90% of full scale slips before it locks

With the folded summer (commit d05999b, drive bound 4.05 k2 at tt), adc_fixed at tt on the schematic VCO read range_code_error 1.22 at -0.45 V (`signoff sim signoff/nipringadc.toml adc_fixed --corner tt`, schedule of commit d7c0af4). The +0.45 V side held at -0.002 code, but it was reached by a step from +0.25 V in lock, while the -0.45 V window followed the first close of the loop.

The sampled codes after that close show the cause. The loop slips for about 70 clocks (the code runs 8, 7, 4, 1, 1, 1, 2, 3, 4, 6, 7, 4, 0, ... through the detector's levels, up from 1 to 8 about every nine clocks) and then locks at codes 0 and 1, with a mean near 0.4. The wider summer of commit d96551e failed the same way (2.44 codes), while the summer of commit d7c0af4, with a softer bound, read 0.149 codes. The window started 24 clocks after the close, so two thirds of it were slips. The loop model (scripts/loop_coefficients.py) locks within 24 clocks from every start phase at bounds of 3.9 to 4.1 k2, because it clamps the integrator state at the drive bound. In the transistors the OTA keeps integrating past the point where the summer saturates, so after each slip the integrator must unwind before the drive leaves its bound. Two more differences are known. The model's VCO saturates at 0.3 and 1.7 of 12.5 MHz, while the real ring stops at the low end of its tune range (vco_tune reads tune_low_ratio = 0), and the model takes the NRZ DAC's held current as its effective current. If the effective k2 is 10% below the held current, a bound of 4.05 k2 acts as 4.5 k2, and the model then slips at -0.45 V from 9 to 11 of 16 start phases. A loop model with the measured tune curve would separate these causes, and it is part of the behavioural model that is not built yet.

## Fix

adc_fixed now opens and closes the loop again as the input steps to +0.45 V, so both ends of dc_range start from an open loop, and every window that follows a close of the loop or an overload (-0.45 V, +0.45 V and the relock after the overload) starts 120 clocks after it instead of 24. The windows after a step in lock keep 24 clocks. The acquisition time at 90% of full scale is a property of the converter and is stated in the README.

The longer wait did not save the row. On the drawn VCO, in the clean-clone CI run of commit a4cf86b, the loop at tt slipped through the whole -0.45 V window and on into the -0.25 V window, and it locked only after the step to 0 V (dc_range 2.78 codes, typical_gain -28.7%). The endless slip on the drawn VCO is described in doc/failures/top_cal_close_slip.md, where its cause is still open.
