# Loop slips without end after a close at tt

In the clean-clone CI run of commit a4cf86b (folded summer, extracted VCO), adc_cal at tt found code 15, as vco_cal does, but read a gain error of -42.2% and an offset of 12.4% FS. The loop closes after the search with -0.25 V at the pins, and over the whole 120 clocks of the first window the code runs 1, 1, 2, 3, 4, 6, 8, 5, 1, ... with a mean of 3.70 instead of 2.0. adc_fixed at tt in the same run slipped for all 218 clocks after its first close at -0.45 V and on through the -0.25 V window, and read typical_gain -28.7%, dc_range 2.78 codes and overload_relock 1.41 codes. adc_cal at ss and ff locked in the same run.

## What the loop does

A design-time deck of adc_fixed's start (commit 8b7aed5, input held at -0.25 V, loop closed at 3 us, integrator outputs, tune nodes and VCO bias lines saved) reproduced the slip at tt. The first code after the close was 8, so the main DAC drove the integrator to its rails within two clocks and the summer to its bound. From then on the VCO ran at 7.5 MHz on average and the code cycled 0, 1, 1, 2, 2, 4, 5, 7, 6, 3 every ten clocks with a mean of 3.04. The integrator never left its rail. At ss the same deck happened to close at code 2 and locked at once, so the start phase, not the corner, decided the CI run.

At the bottom of each cycle the NRZ minor DAC at code 0 should balance the summer's bound (4.05 against 4.0 k2), and in the loop model (scripts/loop_coefficients.py) the phase stops there for a few clocks, the integrator unwinds and the loop locks from every start phase. In the circuit the phase passed code 0 in a single clock and went on backwards. The VCO answered the DAC too late.

## Cause

A step of the differential tune current (vco_tune's tune sweep, and a design-time step deck at code 15) moves the ring frequency with an effective delay of 8.5 to 11.3 ns on the extracted VCO at tt, about half a clock on top of the DACs' 0.55 T. pbias settles with a time constant near 2.5 ns, but nbias, fed by a w = 2 copy of the master at an eighth of its current into a diode of w = 1, carries the gates of every ring and output-stage sink (about 0.4 pF) and settles with about 10 ns. scripts/slip_recovery.py adds a first-order lag on the VCO rate and the OTA's windup past the summer's bound to the loop model. With the as-built k1 0.25, k2 0.71 and k0 0.25, a lag of 0.2 T already leaves 47 of 124 starts off target at a bound of 4.05 k2, while 0.1 T leaves 8 and no lag none. The schematic VCO's delay (6 to 8 ns) sat near the edge, which is why tt on the schematic locked only after about 70 clocks (doc/failures/top_range_acquisition.md).

## Fix

- nbias is fed by eight w = 2 copies of the ring source into eight w = 1 diodes, at the old current density, so every sink keeps its current. The extracted VCO's delay falls to 3.7 to 4.6 ns at code 15 at tt, and code 15 runs at 12.36 MHz against 12.41 before. The drawn VCO passes DRC and LVS with 382 MOS (30,550 um²).
- The RZ minor DAC's unit goes from 3.125 to 5 uA (ib_m0 of 8 bias units instead of 5), so k0 is 0.40 at tt. The RZ pulse follows the phase rate and damps the slip. The model's SQNR does not move (68.6 to 68.9 dB worst over the 27 coefficient combinations for k0 from 0.25 to 0.40), and with k0 0.40 at most 2 of 124 starts are off target for lags up to 0.3 T at 3.8 and 4.05 k2 (`python3 scripts/slip_recovery.py`).
- vco_tune now prints the effective delay of the five tune steps that its sweep makes at the code nearest 12.5 MHz (scripts/tune_delay.py). All five raise the frequency, so a falling step is not measured there. The design-time step deck read 4.6 ns falling against 3.7 and 3.9 ns rising at tt.
- A first limit of 6 ns on that row missed at the hot points (6.38 ns at tt 100 C, 7.25 ns at ss 100 C, `signoff sim signoff/nipringadc.toml vco_tune --corner C` on commit 86031a5). The loop model with k0 0.40 recovers from every start with a lag up to 0.4 T only with the drive bound at 4.0 k2 or less (`python3 scripts/slip_recovery.py --k0 0.4 --tau 0.2 0.3 0.4 0.45 --bound 3.65 3.7 3.75 3.85 3.9 3.95 4.0`), while the summer's 18 uA tails gave up to 4.08 k2. The tails went to 17.5 uA (35 fingers of w 2.2 against a diode of 20, the same density), which reads 3.83 to 3.98 k2 in summer_dc, and the rows became vco_tune_delay at most 8 ns (0.4 T) and summer_drive_bound 3.7 to 4.0 k2.

The same design-time decks with the fix (commit 8b7aed5 plus these changes) closed at code 8 at tt again and locked within four clocks at -0.25 V (mean 2.013) and at -0.45 V (mean 0.427). ss and ff locked at -0.25 V (2.013 both).

## Earlier trial

Tails of 17 instead of 18 fingers (3.82 k2 at tt, 3.74 to 3.79 k2 at ss in summer_dc) still slipped at tt in short decks, at -0.45 V (mean of the last 64 clocks 3.09 against 0.41) and at -0.25 V (2.91 against 1.99). With the delay of the old nbias the model leaves starts off target at that bound too (18 of 124 at 0.3 T), so the bound alone could not mend it.
