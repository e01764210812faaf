# Interpolated thresholds early at tt and ff

After the VCO output redesign, quant_sweep in the whole signoff run of commit a7fd5b6 put the eight interpolated thresholds about 7 degrees early against the direct ones at ff. threshold_error_deg read 5.85 degrees at ff against its 5.6 limit, and folded_error_deg read 4.03 degrees at ff and 2.86 at tt against 2.3.

## Cause

Probe runs of the quant_sweep deck of commit f882901, with the trim held at the value the bench found and ph0 to ph7 and the averaged nodes saved, showed that the averaged pair itself crosses early. mid0 - mid0b crossed zero 6.8 degrees before the midpoint between the ph0 - ph4 and ph1 - ph5 crossings at ff, 4.6 degrees before it at tt and 0.4 degrees before it at ss.

The full-swing output edges last about 5 ns falling and 7 ns rising (10 to 90%) against the 9.7 ns phase step. Between two edges all four averaged phases therefore sit at a rail, and both averages stay at the same level for about 4 ns. Inside that flat stretch the crossing is set by the slow ends of the edges. The next edge starts softly, because its output inverter begins to conduct long before the ring node crosses, and that pulls the crossing early. A rising edge also approaches the supply slowly, which pulls it late. Which of the two wins changes with the corner. The delay of the 25 kOhm source with the sampler input (about 0.1 ns, half a degree) and the kickback are minor terms.

Two other remedies were simulated and rejected. A second input pair in each sampler, with no averaging network, leaves the phase outputs without DC load but moved the ff crossing further early (-8.9 degrees, with a threshold error of 7.7 degrees and a folded error of 5.8 degrees), because an NMOS pair responds only to the upper part of the swing, where the edges are softest. Averaging resistors of 200 kOhm left a folded error of 2.7 degrees at ff. A matching resistance in front of the direct samplers removes only the delay term.

## Fix

Each phase input of the quantizer now carries a 270 fF MIM capacitor. The edges stretch to about 20 ns (10 to 90% of a rising edge at ss), two phase steps, so the averages cross on the ramps of two overlapping edges. In the same probe runs at 0, 50, 75, 100, 150 and 270 fF the spread of the interpolation lag over tt, ss and ff shrank as the edges lengthened, and at 50 fF single thresholds at ff still jumped by up to 13 degrees. At 270 fF an equal-weight average lags the midpoint by 2.5 to 3.2 degrees at all three corners.

The earlier phase of each average is weighted 0.56 (44.6 and 56.8 kOhm, 25 kOhm in parallel as before), which cancels most of that lag. Every direct sampler is fed through a copy of the same resistor pair, so all eight samplers see one source resistance and the same kickback.

The change adds 8 capacitors and 16 resistors and no MOS. The loads draw about 49 uA more through the VCO output drivers at 12.5 MHz (8 times 270 fF, 1.8 V and 12.5 MHz). In the probe runs the phase outputs still reach within 1.5% of both rails at every corner. One microsecond of converter at ss took 133.7 s against 131.8 s for commit f882901 when both ran side by side on a loaded machine, 1.4% more time and 3.1% more Newton iterations. `make time-ss` on the loaded machine read 123.7 s for commit 0cc2330 and 112.1 s for commit f882901, against the 95.1 s record of commit a7fd5b6 taken on a quiet machine.

## Results

Before is the whole signoff run of commit a7fd5b6. After is `signoff sim signoff/nipringadc.toml quant_sweep` at each corner on commit 0cc2330.

| Corner | threshold_error_deg before | after | folded_error_deg before | after | Level counts 0 to 8 before | after |
|---|---|---|---|---|---|---|
| tt | 3.01 | 0.95 | 2.86 | 0.56 | 7 19 12 20 12 20 13 19 6 | 8 16 16 16 16 16 16 16 8 |
| ss | 2.50 | 1.99 | 0.96 | 0.57 | 4 20 17 15 15 17 14 19 7 | 8 16 16 16 15 17 16 16 8 |
| ff | 5.85 | 2.49 | 4.03 | 0.46 | 6 21 10 22 10 22 11 22 4 | 8 15 17 16 16 16 17 14 9 |

After the change the mean interpolated threshold sits 0.7 degrees early at tt, 0.2 degrees late at ss and 0.3 degrees early at ff against the mean direct one. The remaining threshold error at ss and ff comes from single thresholds scattered on the 3.9 to 4.6 degree sample grid of the locked sweep, not from a skew between the two kinds.

With the weight at 0.54 (commit 40ea559) the same runs read 1.37, 2.63 and 1.63 degrees of threshold error and 1.26, 1.12 and 0.95 degrees of folded error at tt, ss and ff, with every interpolated threshold late.

The loads also move the ring itself. The free-running frequency at code 16, read in the first trim pass of quant_sweep on commits f882901 and 40ea559, rose by 0.9% at tt and 1.2% at ff and fell by 0.5% at ss. vco_tune at tt 27 C on commit 9143b10 read 9.385 MHz at code 0 and 15.77 MHz at code 31 (9.308 and 15.65 MHz in the whole run of commit a7fd5b6), so vco_span_low misses its 9.375 MHz limit by 0.1% while the span ratio stays at 1.68. The centre frequency of the VCO has to come down by about 0.5%, which leaves both span rows about 0.4% of margin. In the same run vco_step read 1.86%, and the phase outputs reached 0.991 of vdd and 0.0005 of vdd.

adc_fixed at tt on commit 0cc2330 read a gain error of -0.32%, an offset of 0.04% of full scale, a dc_range error of 0.149 codes and 2.18 mW (+0.21%, 0.00%, 0.086 codes and 2.12 mW in the whole run of commit a7fd5b6), all within their limits.

The weight was set on the schematic with the VCO's present output drivers and its own 140 fF output load. A change to either moves the lag, so quant_sweep at the three corners has to be repeated with it. The 30 mismatch samples of quant_sweep have not been run with this change.

The reference resistors of the VCO were then lengthened from 108 to 108.8 um (about 0.7% more resistance), which lowers the ring by about 0.5%. vco_tune at tt and 27 C on that netlist reads 9.350 MHz at code 0, 15.681 MHz at code 31 and a 1.80% step, so both span rows are met again.
