# Search in vco_kv picked code 13 at ss

The first cut of the shorter vco_kv search counted the rising 0.9 V crossings of all eight phase outputs from 90 ns, and kept the rearm test of the old count on ring node a0: a crossing counted only if the output was below 0.6 V three time points (3 ns on the linearized grid) earlier. At ss sample 1 (`signoff sim signoff/nipringadc.toml model_sndr --corner ss --samples 2` on the working tree before commit 89f01ab) it read no frequency at codes 8 and 12, which the search took as slow, and it settled on code 13 at 12.96 MHz with no tune drive, 3.7% above 12.5 MHz. The old deck picked code 11 (12.53 MHz) on the same sample.

The phase outputs, loaded by their 0.35 pF, rise from 0.6 to 0.9 V in more than 3 ns at ss and -20 C, so most of their edges failed the rearm test. vco_kv has no samplers, so the outputs carry no kickback. The search now counts plain crossings, and picks code 11 (12.534 MHz) on that sample. The bench also fails when the sweep's zero-drive level lies more than 3% from 12.5 MHz, about one and a half coarse steps.
