# Band-edge noise of the transistor converter with a tone

adc_tone read one record of 1024 clocks at one tone phase, 65.35 dB at tt. That record holds seven bins of noise and distortion, and its figure moves by several dB with the tone's phase: at 0, 90, 180 and 270 degrees the same netlists read 65.35, 61.60, 62.71 and 62.58 dB, a power mean of 62.86 dB against the 66 dB of row tone_sndr. The excess lies in the bins at the band edge (391 to 488 kHz) and rises beyond the band, and the bins that carry it move with the phase. It had been read as a fifth harmonic.

## The bench and its solver settings

adc_tone now runs the four phases side by side and judges their power mean (scripts/tone_bench.py). The code sequences of two runs part within the first clocks for any change at all: a run that differed only by two 0 V ammeters, which moved the operating point onto another stepping path, read 62.91 dB at phase 0 against 65.35 dB. So a record's figure is not settled by any tolerance, and a tighter run cannot be shown to move it by less than 0.3 dB. At phase 0 the project's settings (KLU, reltol 3e-3, 1 ns) read 65.35 dB, KLU with reltol 1e-3 and a 0.2 ns step 65.08 dB, and ngspice's defaults with a 0.5 ns step 63.28 dB; over the four phases the defaults read 63.59 dB (63.28, 63.33, 62.72 and 65.50), 0.73 dB above the project's settings. The loop model with the same stimulus and records reads 65.6 to 78.4 dB over the four phases and 69.2 dB as their mean with its nominal parameters, and 71.3 dB with those of tt sample 1 of a model_sndr run (`python3 -m model.tone_records`), so the shift is inside the spread of the figure itself, and the bench keeps the project's settings at less than half the time.

## Candidates taken out

Each run below is the adc_tone deck at the four phases with one block replaced by a behavioural one, in decks outside the project's benches (KLU, reltol 3e-3, 1 ns):

| Block replaced | Power mean |
|---|---|
| none | 62.86 dB |
| both minor DACs: currents that follow d, fr and the clock's level | 62.12 dB |
| VCO: tune pins held at 0.6955 V, 1.805% a uA through a 4 ns lag, eight phases from the integrated phase | 65.47 dB |
| summer: its DC line at tt (16.6 uA each side, 32.1 uA/V), the dividers' load kept | 63.71 dB over 0, 180 and 270 degrees (63.37 dB for the transistors' same three); at 90 degrees 49.9 dB, with noise across the band, not looked into further |

With the summer's degeneration at 22.0 kohm instead of 24.6 (Gsum about 36 uA/V, k1 about 0.32) the four phases read 63.01, 62.41, 61.71 and 62.42 dB, 62.36 dB, so more gain ahead of the VCO does not help. A run with ideal samplers (XSPICE flip-flops on the sign of each sampler's inputs) did not finish in the time given to these runs, so the quantizer is not taken out yet, nor the main DAC or the integrator.

Block decks: the samplers' kickback moves the ring period by 28 ps rms (0.12 ps with the clock held, VCO and quantizer alone at code 15 with the tune held), which as a phase kick that follows the sampled phase is about a twentieth of the gain that costs the loop model 4 dB. A step of one NRZ code on the VCO's tune pins leaves a phase error that depends on where in the ring's edge interval it falls, 0.018 steps peak to peak; in the loop model a tune sensitivity that moves by 18% with the ring's phase costs 0 to 2.5 dB, depending on where the NRZ switching falls in the edge interval. A probe of the running converter found the tune-pin currents within 0.3 uA a clock of what the summer's input and the DAC bits give.

## Cause

Not found in full. The VCO's answer to its tune currents, which the model takes as a Kv table and one lag, accounts for about 2.6 dB of the 6.3 dB between the transistors and the model's four-phase mean. The minor DACs, the summer and the first integrator's gain ahead of the VCO do not account for the rest; the samplers, the main DAC and the integrator have not been taken out yet.

## Fix

None yet; row tone_sndr stays on the pending list with the four-phase figure, and the model does not take the effect yet.
