# Sampler run time in the model bench

The first deck for the model's sampler thresholds ran the extracted VCO with the whole quantizer as its load (clock held low) and the eight ramp samplers in one transient. It reached 235 ns of 660 ns after 74 CPU seconds. Alone, the VCO with the quantizer took 42 s for 350 ns at 0.1 ns steps, and the eight samplers on their ramp took 14.8 s for 32 clocks. Both were far over the 15 s that the thresholds may add to a model_sndr run.

## Cause

The quantizer's 347 MOS devices (flops, bit logic and samplers), twice the extracted VCO's 174, were evaluated at every time point, and one transient holding both the VCO and the ramp samplers took the time points of both. The 0.1 ns print step also capped the internal step.

## Fix

Two decks replace the one. samplers runs the eight samplers alone (32 clocks). ring_phases runs the VCO with only the quantizer's edge capacitors and resistor pairs, which the bench copies from the netlist, and 3 fF for each sampler gate, at 0.5 ns steps. Run alone from the folder of tt sample 1 on commit 0b9b031, they took 9.4 and 4.7 CPU seconds.
