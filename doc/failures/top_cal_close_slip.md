# Loop slips without end after the calibration closes it at tt

In the clean-clone CI run of commit a4cf86b (folded summer, extracted VCO), adc_cal at tt found code 15, as vco_cal does, but read a gain error of -42.2% and an offset of 12.4% FS. The loop closes after the search with -0.25 V at the pins, and over the whole 120 clocks of the first window the code runs 1, 1, 2, 3, 4, 6, 8, 5, 1, ... with a mean of 3.70 instead of 2.0: the loop slips about one level a clock and never locks. It locks at once after the step to 0 V (4.02) and holds at +0.25 V (6.00). adc_cal at ss (+0.64%, code 15) and at ff (+0.06%, code 23) lock in the same run.

The loop model (scripts/loop_coefficients.py) locks within 6 clocks from every start phase at -0.25 V for bounds up to 4.5 k2, because it clamps the integrator state at the bound. The transistors do not. While the loop slips, the mean code is near 4, so the integrator sees the whole input and keeps winding, and the summer stays at its bound. The slip can only stop if the minor DACs at their full output (4 k2 from the NRZ DAC) can hold the VCO against that bound. summer_dc reads the bound at 4.05 k2 at tt and 27 C, 4.03 at ff 100 C and 3.97 at ss -20 C, so at tt it sits above the NRZ DAC's full output and a slip, once started, holds itself. The plan states the rule (the tails bound the drive below the NRZ minor DAC's full output), and the window of 3.8 to 4.2 k2 taken from the loop model does not enforce it.

## Next attempt

A bound that stays below 4 k2 at every corner with margin for the difference between the NRZ DAC's held and switched current, and still above the 3.6 k2 that 0.45 V needs: about 3.75 to 3.9 k2, which the summer_dc spread of 3.89 to 4.08 k2 over the nine points does not fit without a tighter tail reference. adc_cal at tt and adc_fixed at tt are the runs that show it. This was found at the end of the run and has not been tried.
