# Sampler decisions that depend on their history

The first sampler deck of the model ran one rising differential ramp and took the level where each sampler flipped as its offset. It applied that level to both thresholds, so a positive offset delayed the rising threshold and advanced the falling one. At tt without mismatch every sampler flipped at +29 mV (the midpoint of the ramp's 14.5 mV steps), and the bench read a 0.78 degree shift of the thresholds from the samplers alone, where a symmetric sampler should give none.

## Cause

A falling ramp through the same samplers flipped them at -29 mV, which looked like hysteresis. A second deck then ramped up over twelve clocks and down over twelve more and took the first flip of each ramp. With mismatch it failed in tt sample 2, where one sampler decided 1, 0, 1, 0 at 7.2, -7.3, -21.9 and -36.4 mV on the falling ramp. A ramp of +-160 mV in 21.3 mV steps then put the same samplers without mismatch at -21 mV on the rising ramp and +21 mV on the falling one, the other way round from the 14.5 mV steps.

A probe of one sampler showed why. The kickback of each evaluation moves the differential input by 10 to 20 mV through the 25 kOhm sources, and the decision of an input within a few tens of millivolts of the threshold depends on the last decision and on how far the last input was from the threshold. A ramp, whose last input is always close, therefore gives levels that depend on its step. In lock the last input of a sampler near its threshold lies about four steps of phase away, far beyond that range.

## Fix

The samplers deck now drives every test clock after a clock that forces the opposite decision with 400 mV, as in lock. Clocks 4j and 4j + 2 force a low and a high decision, and clocks 4j + 1 and 4j + 3 test one level each, so every level is tested after a low decision (for the rising threshold) and after a high one (for the falling threshold). The first version tested ten levels from -135 mV in 30 mV steps. At tt without mismatch all samplers flip at 0 mV after both, and in tt sample 2 and ff sample 3, where the ramps had failed or read 73 mV, the levels lie within 30 mV of zero. Those 40 clocks took 11.8 CPU seconds in tt sample 1, so the deck now tests eight levels from -140 mV in 40 mV steps (32 clocks, 10.9 s).

Even after a forced decision one sampler of ff sample 2 read 0000010111 after high decisions, that is high at 15 mV, low at 45 mV and high again from 75 mV, and the rule of one flip a series ended the bench. Each level is now the boundary that the fewest decisions of its series disagree with, the mean of tied boundaries (30 mV for that sampler), and a series may hold at most two stray decisions. The bench prints the largest count as sampler_strays.
