# Threshold errors under mismatch

With mismatch at tt, the quant_sweep bench gave threshold_error_deg from 9.7 to 20.0 degrees over ten fixed-seed samples (12.9 degrees on average, sigma 3.3), against 2.6 degrees without mismatch. The errors follow smooth patterns over the turn that repeat every 360 or 180 degrees. In the worst sample the rising and falling thresholds of sampler 7 lie 216 degrees apart instead of 180, so the compared pair has a large duty-cycle error. The level counts stay between 13 and 20 clocks for levels 1 to 7, because neighbouring thresholds move together, and folded_error_deg (the part of the pattern that stays in band in lock) is 0.7 to 4.2 degrees (1.9 on average).

The cause has not been isolated. The likely source is the phase output drivers of the VCO. They are starved to about 1.7 uA at code 16 through 0.5 by 0.5 um sinks and 1 by 0.5 um sources, and their edges last about one phase step, so a few percent of current mismatch between one output's pull-up and another's pull-down moves a crossing by a nanosecond or more (4.6 degrees a nanosecond at 12.9 MHz).

The fix belongs with the VCO output redesign. Output edges that are short against the 10 ns phase step, or drivers sized for matching, keep the crossings in place. quant_sweep with its 30 mismatch samples is the check, and the model should be given the sampled thresholds, because most of the pattern is moved to fs/4 and fs/2 in lock and only the folded part reaches the band.
