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

Block decks: the samplers' kickback moves the ring period by 28 ps rms (0.12 ps with the clock held, VCO and quantizer alone at code 15 with the tune held), which as a phase kick that follows the sampled phase is about a twentieth of the gain that costs the loop model 4 dB. A step of one NRZ code on the VCO's tune pins leaves a phase error that depends on where in the ring's edge interval it falls, 0.018 steps peak to peak in a first deck of 21 steps; the Cause below measures it with 81 steps and puts it into the loop model. A first reading of it as a tune sensitivity that moves by 18% left out the tune lag, which the model applies first; with the lag the same answer is a sensitivity that moves by about 49%. A probe of the running converter found the tune-pin currents within 0.3 uA a clock of what the summer's input and the DAC bits give.

Two more runs of the same kind, at commit 2f5f308: ideal samplers (each a track-and-hold on the rising clock, no kickback, the input gates kept as capacitance) read 58.09 dB (61.68, 58.91, 57.47 and 56.09), and an ideal main DAC with an ideal OTA (current sources that follow d, a voltage-controlled output of gain 1e4) read 53.44 dB with HD2 at -53.3 dBc. Both read lower than the transistors, so each stand-in changed more than the block it replaced (the samplers' decision delay, the OTA's output common mode), and neither was looked into further: no block is cleared or blamed by them.

## Cause

The ring's answer to its tune current depends on the ring's phase. The deck vco_isf (model/decks/vco_isf.sp) steers one NRZ unit (4.375 uA) between the tune nodes 81 times, 103 to 183 ns apart, on the extracted VCO under the quantizer's input network, and fits the ring's phase at every edge of every tap: the two frequencies, the lag's shift, and for each step a shift that depends on the ring's phase at the step, in sixteen harmonics of the ring's frequency. At tt without mismatch (code 16) the shift reads 0.0199 steps peak to peak once an edge interval (45 degrees) and 0.002 steps in the other harmonics together, the fit leaving 0.0005 steps rms. With mismatch the stages differ: over ten samples at tt the edge interval's part reads 0.014 to 0.019 steps and the others 0.012 to 0.027.

The edge interval's part comes from the order in which the tune step reaches the ring: it moves pbias, the sources' gate, and nbias, the sinks' gate, follows through nfeed, so the rising and falling edges under way answer it at different times. Decoupling moved it as that says, at tt without mismatch:

| Decoupling | Peak to peak | Tune lag (vco_kv) |
|---|---|---|
| one unit on pbias, one on nbias (the design) | 0.0199 steps | 3.72 ns |
| one on pbias, none on nbias | 0.0167 | 3.66 |
| four on pbias, none on nbias | 0.0149 | 4.09 |
| seven on pbias, none on nbias | 0.0133 | 4.52 |
| fifteen on pbias, none on nbias | 0.0105 | 5.66 |
| seven on pbias, seven on nbias | 0.0209 | 5.00 |

The loop model now takes this part: the tune part of the frequency is scaled by 1 + a cos(pi (theta - phi)), with a and phi from the fit (doc/model.rst). With a = 0.494 and phi = 1.058 steps (the design at tt) the model's four-phase figure with adc_tone's stimulus falls from 69.21 to 65.85 dB. model_sndr on the design of commit 2f5f308 with the model of commit c980e22 (`signoff sim` at each corner) reads 64.85 to 67.92 dB at tt, 61.53 to 65.73 dB at ss and 68.36 to 70.82 dB at ff, where the clean-clone CI run of commit 72a760c read 68.06 to 70.64, 66.13 to 68.69 and 67.31 to 69.67 dB, so row sndr shows the miss; the answer's part once an edge interval reads 0.015 to 0.020 steps peak to peak at tt, 0.013 to 0.024 at ss and 0.006 to 0.010 at ff. The model still reads about 3 dB above the transistors over the four phases; the other harmonics, the samplers' kickback and aperture and the summer's settling are not in it.

## Attempts

1. Seven decoupling units on pbias and none on nbias (0.0133 steps): adc_tone read 65.69 dB (64.89, 67.10, 66.69 and 64.61) and the band edge -66.4 dBc, but vco_tune's tune delay rose to 8.43 ns at ss and 100 C, past the 8 ns of row vco_tune_delay. Not kept.
2. Four units on pbias and none on nbias (0.0142 steps, 4.07 ns, commit c980e22): adc_tone read 63.62 dB (64.33, 64.25, 64.30 and 62.08); in the whole signoff run of that commit the tune delay read 8.27 ns at ff and 100 C (5.68 ns before), and model_sndr fell to 58.76 dB at ss sample 7. Not kept; the design is back to one unit on each.

3. nbias made to follow pbias sooner without slowing pbias: nbias's diode (xmndiode) and its feed (xmnfeed) twice as wide at the same current density (m 16 instead of 8, 35 uA more at code 16), and no decoupling unit on nbias. On the extracted VCO at tt without mismatch (the vco_kv and vco_isf decks driven from model/blocks.py outside the benches), the answer's part once an edge interval fell from 0.0183 to 0.0090 steps peak to peak and the tune lag from 3.72 to 3.57 ns. adc_tone read 63.68 dB (62.00, 66.08, 62.58 and 65.45; band edge -64.2 dBc), 0.8 dB above the design. vco_tune's tune delay held (6.70 ns at ss 100 C, 6.59 ns at ff 100 C), but vco_step read 2.007% at ff -20 C (1.871% on the design), past its 2% limit. The same change with nbias's decoupling unit kept read 0.0106 steps and vco_step 2.002% at ff -20 C. The step is read between codes 11 and 12, and code 11 lands within 0.07% of 12.5 MHz, a quarter of the clock, where the samplers' kickback pulls the ring: it read 0.17% below the design's code 11 while codes 10 and 12 moved by 0.04 to 0.07%. Not kept.

The third attempt halved the answer's part once an edge interval and moved the tone's figure by 0.8 dB only, where the first, which smoothed the tune step with a slower pbias, moved it by 2.8 dB. So that part is not the main cause of the miss; a slower tune step helps through something the fit does not separate, and the cause of the rest is still open.

## Scatter of the four-phase mean

The summer's kit capacitors and 56 uA output sources (doc/failures/summer_tune_common_mode.md) took the power mean from 62.86 to 61.22 dB (61.20, 64.19, 59.48 and 61.24; clean-clone CI run of commit 312ee0b). Three more runs of adc_tone at tt (`signoff sim` on scratch copies) changed the circuit by almost nothing:

| Change | Power mean | Phases 0, 90, 180, 270 |
|---|---|---|
| design before the summer change, each ideal capacitor split into two halves | 62.93 dB | one phase 0.9 dB off, mean 0.07 dB off |
| design with the change, each MIM capacitor split into two halves of the same total, 49.8 fF | 62.46 dB | 62.02, 61.62, 67.34, 61.13 |
| design with the change, MIM capacitors 4.85 um square, 50.0 fF (0.4% more) | 63.67 dB | 62.66, 62.93, 63.20, 67.26 |

So one run's mean moves over at least 2.4 dB (61.22 to 63.67) for circuits that differ by a split element or a 0.4% capacitor: the code sequences part within the first clocks, as above, and four records do not average that away. A single run cannot show a change of about a dB, which includes the 0.8 dB of the third attempt above and the 1.6 dB between the designs before and after the summer change.

## Fix

None kept after three attempts; row tone_sndr stays on the pending list with its four-phase figure, 61.22 dB on the design with the summer's kit capacitors, and row sndr with the model's figures.
