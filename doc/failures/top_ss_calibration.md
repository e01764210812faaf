# Converter at ss calibrates to the top code

In the whole signoff run of commit a7fd5b6, adc_cal at ss (1.71 V, -20 C, resistors and MIM high) ended its search at code 31 and read a gain error of -5.98%, with the mean code at -0.25 V a quarter code high (2.25). At the same corner vco_cal found code 14 and vco_tune code 15, and adc_cal at tt found code 18 where vco_cal found 14.

So in the converter the ring runs much slower during the search than in the VCO benches, most at ss. The benches differ in what feeds the tune nodes: vco_tune drives them through resistors from 0.9 V, vco_cal through held currents that stand in for the minor DACs and the summer, and adc_cal through the real blocks with the integrator in reset. With the retune the summer's tails carry 17.5 uA instead of 10 uA, and their headroom at 1.71 V and -20 C, under a pair whose gates sit at the OTA's output common mode, is the first suspect. A current shortfall on one side of the tune nodes would also show as the offset seen at -0.25 V.

The cause has not been found yet. The next step is an operating point of adc_cal at ss during the search, reading the tail and pair voltages of the summer and the two tune currents.
