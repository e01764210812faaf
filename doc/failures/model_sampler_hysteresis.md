# Sampler decisions that depend on their history

The first sampler deck of the model ran one rising differential ramp and took the level where each sampler flipped as its offset. It applied that level to both thresholds, so a positive offset delayed the rising threshold and advanced the falling one. At tt without mismatch every sampler flipped at +29 mV (the midpoint of the ramp's 14.5 mV steps), and the bench read a 0.78 degree shift of the thresholds from the samplers alone, where a symmetric sampler should give none.

## Cause

A falling ramp through the same samplers flipped them at -29 mV, so within about 22 to 36 mV of its threshold a sampler without mismatch repeats its last decision. With mismatch the history acts differently. In tt sample 2 (seed 2) one sampler decided 1, 0, 1, 0 at 7.2, -7.3, -21.9 and -36.4 mV on the falling ramp, and the check that every sampler flips once on each ramp ended the bench. Across the samples of tt, ss and ff the rising and falling levels of one sampler differ by a few millivolts either way. The decision near threshold therefore depends on the analog state that the last evaluation left, not on the input alone. The likely source is the set-reset latch inside each sampler, which both strongarm outputs can reach while they dip together on a small input. The cause was not isolated further.

## Fix

The samplers deck ramps up over twelve clocks and down over twelve more. The first flip on the rising ramp, where the last decision was low as near a rising threshold in lock, gives the level of the rising threshold, and the first flip on the falling ramp that of the falling threshold. A sampler may go back and forth within three clocks (44 mV) of its first flip, and the widest span is printed as sampler_chatter_mv. Each end of each ramp must be decided right. The bench prints the half difference of the rising and falling levels as sampler_hysteresis_mv and the largest mean of the two as sampler_offset_mv.

In the model_sndr runs of samples 1 and 2 at tt, ss and ff on commit 6d05380 the levels move the thresholds by at most 0.62 to 1.46 degrees (offset_shift_deg), against threshold errors of 4.4 to 9.1 degrees from the VCO's outputs and the network in the same runs.
