# Interpolated sampler compared the raw phases

The four interpolating samplers first compared ph[k] directly with ph[k+5], the complement of the next phase. With 12.5 MHz phase sources of 10 ns linear edges, a single sampler swept slowly through the VCO cycle at the typical corner put its rising threshold anywhere from 22.8 to 26.2 degrees, with the decision flipping three times inside that band, and its falling threshold at 205.1 degrees. The expected thresholds are 22.5 and 202.5 degrees. The two waveforms only meet where both are at a rail (at 1.8 V for the rising threshold and at 0 V for the falling one), so the latch decides on almost no differential signal, and at 0 V its NMOS input pair is off. With edges faster than the 10 ns phase step the two inputs tie for a whole interval. Each interpolating sampler now compares the average of ph[k] and ph[k+1] with the average of ph[k+4] and ph[k+5], each formed by two 50 kOhm res_high_po resistors. The two averages are complementary, so they cross at 0.9 V midway between the edges, and the same sweep gives clean thresholds at 21.7 and 201.7 degrees (both offset by the clock buffer delay, as are the other samplers). The interpolation still needs phase edges at least as slow as the 10 ns phase step, because faster edges leave the averages flat at 0.9 V between two edges.
