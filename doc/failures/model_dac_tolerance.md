# Charge errors of dac_units at the default tolerances

In design-time runs on the netlists of tt without mismatch and of tt sample 1, with gear at ngspice's default tolerances, the walk of model/decks/dac_units.sp gave each main-DAC unit's charge errors in 8 to 10 CPU-seconds, and at tt without mismatch the sum of each unit's rise and fall errors lay within 2.5e-17 C of a run at trtol 0.3 and reltol 1e-4. With the mismatch of tt sample 1 the same settings moved the sums by up to 2.4e-16 C, which is as large as the sums themselves (-8e-17 to 4e-16 C). Why the mismatch makes the step control so much less exact was not isolated.

The deck now runs gear with trtol 1 and reltol 3e-4 and KLU. On tt sample 1 the sums lie within 2.4e-17 C of the tight run (reltol 1e-4 alone: 4.2e-17 C, trtol 0.3 alone: 2.3e-17 C at more CPU). KLU gave the same figures to every printed digit and saved about a fifth of the time.
