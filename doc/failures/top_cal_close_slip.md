# Loop slips without end after a close at tt

In the clean-clone CI run of commit a4cf86b (folded summer, extracted VCO), adc_cal at tt found code 15, as vco_cal does, but read a gain error of -42.2% and an offset of 12.4% FS. The loop closes after the search with -0.25 V at the pins, and over the whole 120 clocks of the first window the code runs 1, 1, 2, 3, 4, 6, 8, 5, 1, ... with a mean of 3.70 instead of 2.0. The loop slips about one level a clock and never locks. It locks at once after the step to 0 V (4.02) and holds at +0.25 V (6.00). adc_fixed at tt in the same run slipped for all 218 clocks after its first close at -0.45 V and on through the -0.25 V window, and read typical_gain -28.7%, dc_range 2.78 codes and overload_relock 1.41 codes. adc_cal at ss (+0.64%, code 15) and at ff (+0.06%, code 23) lock in the same run. With the same summer and the VCO schematic, adc_fixed at tt locked about 70 clocks after the close (doc/failures/top_range_acquisition.md).

The loop model (scripts/loop_coefficients.py) locks within 6 clocks from every start phase at -0.25 V for bounds up to 4.5 k2, because it clamps the integrator state at the bound. While the loop slips the mean code is near 4, so the integrator keeps winding and the summer stays at its bound, and the slip can only stop if the minor DACs hold the VCO against that bound. summer_dc reads the bound at 4.05 k2 at tt, above the NRZ minor DAC's full output of 4 k2, so a bound below 4 k2 was the first suspect.

## Trial that rejected it

Tails of 17 instead of 18 fingers (working tree on commit a4cf86b, not committed) read 3.82 to 3.84 k2 at tt and 3.74 to 3.79 k2 at ss in summer_dc. Short decks of adc_fixed's start with the input held at one level and the loop closed at 3 us, run for 6 us (`signoff sim` of a configuration with those decks added), gave at tt a slip through all 150 clocks at -0.45 V (mean of the last 64 clocks 3.09 against 0.41) and at -0.25 V (2.91 against 1.99), while at ss and ff the -0.25 V close locked within about 10 clocks. The same decks with the committed 18-finger tails slip in the same way at tt (3.11 against 1.99 at -0.25 V, 3.33 against 0.38 at -0.45 V). The bound alone is therefore not the cause.

## Still open

The cause is not found. Its candidates are what differs between tt on the drawn VCO and the three cases that lock (ss and ff on the drawn VCO, tt on the schematic): the VCO's tune gain and its range near the bound (vco_tune reads tune_low_ratio 0, so the ring stops at the low end of its tune sweep), the NRZ DAC's switched current against its held current, and the OTA's outputs while the integrator winds. An operating point and a short tune transient of the VCO with the summer at its bound, at tt and at ss, are the next step, before another converter run.
