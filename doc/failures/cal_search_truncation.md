# Coarse search ended below the nearest code

The first run of logic_bench (commit 7ce5b35) printed `failures = 17`, all of the check that the search ends on the code nearest 12.5 MHz. cal_ctrl cleared a trial bit on a count above 256, so a successive-approximation search ended on the highest code whose count was at most 256. That code lies up to one coarse step (1.4 to 2%) below 12.5 MHz, and in 17 of the 114 judged searches the next code up was nearer. vco_cal showed the same bias in the converter: -1.07% to +0.007% over the nine corner points in the clean-clone CI run of commit a4cf86b.

A trial bit is now cleared on a count above 258. The two counts are half a coarse step (3.6 to 5 counts a step), as a half-LSB offset makes a successive-approximation converter round instead of truncate. With that change (commit abe6ebb) logic_bench prints `failures = 0`, and the cycle count stays 362.
