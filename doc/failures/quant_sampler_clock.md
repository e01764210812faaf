# Sampler clock driver of the lean quantizer

One sampler bit differed between the lean and the kit-cell quantizer at ff, at 1081 ns of the side-by-side run. The lean sampler clock rose 40 ps later, and that sample sat on its threshold, so neither word was wrong. The cause was the output stage: one 1.68 um device simulated 40 ps slower at ff than the four 0.42 um fingers of the kit clkbuf_4. The output stage is now drawn as four fingers (an instance with m = 4 for each polarity), which leaves about 12 ps at ff and 16 ps at tt, and the words then matched.
