# Lowest Kv level read slow after the full swing

The first order of the shorter vco_kv sweep ended with +0.5 V and then -0.5 V of differential drive, so the slowest level (4.3 MHz at tt) followed a swing across the whole table. Counted from 40 ns after the step, it read 4.3301 MHz against 4.336 MHz in the old sweep, which held that level first for 800 ns. The tap that fired first after the step had a period of 231.9 ns against 230.6 ns for the others, so the ring was still settling. The other six levels agreed with the old sweep within 0.01%.

The slowest level is now reached from -0.33 V by a small step, and reads 4.336 MHz at tt sample 1 (`signoff sim signoff/nipringadc.toml model_sndr --corner tt --samples 2`, commit d6210d9), as the old sweep did.
