# Loop still slipping in the first window at -0.45 V

adc_fixed closes the loop 3 us after the supply ramp with the input already at -0.45 V, and its first range window starts 24 clocks later. With the folded summer of commit d05999b (drive bound 4.05 k2 at tt in summer_dc), adc_fixed at tt (`signoff sim signoff/nipringadc.toml adc_fixed --corner tt --out build/runs/adc_fixed_tt`) read:

| Figure | Value |
|---|---|
| gain_error_pct | +0.21 |
| offset_pct_fs | -0.043 |
| code at -0.25, 0, +0.25 V | 2.010, 4.000, 5.979 |
| range error at -0.447 V | 1.223 codes |
| range error at +0.446 V | -0.002 codes |
| power_mw | 2.38 |

The output word shows the loop slipping for 69 clocks after it closes, with the code running up from 1 to 8 about every nine clocks. After that the code holds near 0 and 1, and over clocks 70 to 136 its mean is 0.33 against 0.42. The positive side is reached from +0.25 V with the loop already locked, so only the negative window holds an acquisition. This is the same pattern as with the wider summer of commit d96551e (2.44 codes, doc/failures/top_ss_calibration.md), whose tails summed to about 3.95 k2. The summer of commit d7c0af4, which delivered about 3.5 k2 at 1.5 V of input in a design-time sweep at tt, read 0.149 codes.

The loop model does not show it. With k1, k2 and k0 at 0.28, 0.79 and 0.28, closing at -3.6 steps from sixteen start phases, the mean code over clocks 24 to 120 stays within 0.02 code of its target for bounds from 3.8 to 4.1 k2, and only at 4.2 k2 do some starts slip. Two differences between the model and the circuit are known. The model's VCO saturates at 0.3 and 1.7 of 12.5 MHz, while vco_tune reads tune_low_ratio = 0, so the real ring stops at the low end of its tune range, and during a slip the summer at its bound and the NRZ DAC's swing together ask for up to about 8 k2. The model also takes the NRZ DAC's held current as its effective current. If the effective k2 is 10% below the held current, a bound of 4.05 k2 acts as 4.5 k2, and the model then slips at -3.6 from 9 to 11 of 16 start phases.

This try is the third on the summer's drive (after commits d96551e and d7c0af4), so the summer was not changed again. What remains open is one of: a bound near 3.7 k2 with the summer_drive_bound row moved to match, a VCO whose tune range ends above zero frequency, or an adc_fixed schedule that closes the loop at zero input before the step to -0.45 V. The loop model with the measured tune curve and the NRZ DAC's switched current would decide which.
