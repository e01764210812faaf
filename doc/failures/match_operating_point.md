# Operating point of model_match's converter at ss

model_match starts the converter from an operating point with the supply at its full value and rst_n and loop_en low, so that the main DAC's gate line does not need the 2 us of charging that follows a supply ramp. At tt and ff the operating point converged in source stepping. At ss (`signoff sim signoff/nipringadc.toml model_match --corner ss`, commit 076d781) gmin and source stepping both failed and ngspice went on to its transient operating point, which converged. The first bench treated every transient operating point as a failure, after the tools note that a failed operating point leaves latches metastable, so the ss run would have given no figure. Raising itl1 to 400 and itl6 to 100 did not help source stepping at ss, and it slowed the transient operating point.

The converged transient operating point is a DC solution, and the latches it leaves undecided are clocked from the first edge while the VCO is still held in reset. The bias lines at ss agreed with those of tt and ff within the shift expected from the corner and its 1.71 V supply (ib_vco 0.84 V against 0.83 V at tt, the DAC's nmos gate line 1.078 V against 1.060 V).

## Fix

The bench accepts a transient operating point that ngspice reports as converged, and fails on one that does not converge. It then checks what the operating point stands in for: the main DAC's gate line at time zero must lie within 2.5 mV (2% of the unit current) of its mean over the last window, or the run gives no figure.
