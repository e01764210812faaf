# Sampler hysteresis taken for an offset

The first sampler deck of the model ran one rising differential ramp and took the level where each sampler flipped as its offset. It applied that level to both thresholds, so a positive offset delayed the rising threshold and advanced the falling one. At tt without mismatch every sampler flipped at +29 mV (the midpoint of the ramp's 14.5 mV steps), and the bench read a 0.78 degree shift of the thresholds from the samplers alone, where a symmetric sampler should give none.

## Cause

A falling ramp through the same samplers flipped them at -29 mV. The level follows the last decision, so it is hysteresis of about 22 to 36 mV at tt and not an offset of the input pair. The likely source is the set-reset latch inside each sampler, whose two gates load the strongarm outputs unequally once they hold a decision. The cause was not isolated further.

In the running quantizer the phase advances about four steps a clock. Near a rising threshold the last decision of that sampler was therefore low, and near a falling threshold it was high, so both thresholds are delayed by about the same time and the hysteresis is mostly a common shift.

## Fix

The samplers deck now ramps up over twelve clocks and down over twelve more. The rising ramp gives the level of each rising threshold and the falling ramp that of each falling one, and the model's conversion uses each level for its own threshold. At tt without mismatch the levels read +29.1 and -29.1 mV, the sampler offset (their mean) is zero, and the thresholds move by at most 0.19 degrees against those at zero level. The bench prints sampler_hysteresis_mv and sampler_offset_mv.
