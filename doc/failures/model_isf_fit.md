# Fit of the ring's phase answer to tune steps

The deck vco_isf and its fit (model/blocks.py, isf_fit) failed three ways on their way into model_sndr.

## Origin of the phase taken from the query

The fit's columns counted the time spent at each tune level from the earliest of the times handed to them. For the edges that was the first edge; for the step times and sampler 0's references, whose phase the fit then reads, it was the first of those. The phase at the steps came out 0.8 steps off, and on phases made by the model's own equation the fit returned phi 0.8 steps from the one put in. Cause: a time origin that depended on the query. Fix: every column counts from the fixed ISF_FROM. The test on model-made phases (tests/test_model_isf.py) now returns a and phi within its tolerances.

## Mismatch: the answer repeats once a cycle

The first deck stepped 21 times and fitted only the harmonics once and twice an edge interval. With mismatch, five of ten tt samples left more than the 0.01 steps rms that the fit allows, and the others read a from 0.06 to 1.0 with the same netlists. Cause: with mismatch the ring's stages differ, so the answer also repeats once a cycle and at every harmonic of the ring's frequency, which 21 steps cannot separate. Fix: the fit takes all sixteen harmonics of the ring's frequency, and the deck steps 81 times. The residual fell to 0.0002 to 0.002 steps, and the model takes the edge interval's harmonic alone.

## Steps that fall at few phases

With 81 steps 103 ns apart, tt sample 10 read a = 25.9, past the model's range. Cause: at its two ring frequencies, 103 ns was close to a whole number of phase steps, so the steps fell at a few phases and the sixteen harmonics could not be told apart. A golden-ratio spread of 20 ns did not help: over ring frequencies of 9 to 16 MHz, about 15% of them still left the harmonics nearly degenerate. Fix: the time between steps is drawn from 103 to 183 ns with a fixed seed. Of the seeds 0 to 159, seed 48 gives the lowest worst-case condition over 9 to 16 MHz, 24.6. The fit now checks the condition of the steps' phases and fails above 50. On model-made phases with the other harmonics at 0.1 each, it returns a within 25% (tests/test_model_isf.py).
