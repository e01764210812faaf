# Summer compression limited the SNDR on transistors

In band the summer must cancel the NRZ minor DAC's share of the signal, so at -6 dBFS its output carries 17.5 uA peak, half of its drive bound. The degenerated pair reached that with its devices' gm only about 3.2 times 2/Rs, so its output fell to 0.985 of the straight line at 0.63 V of integrator output (27.6 uA/V at zero, tt). For a 0.63 V sine that is HD3 of -48 dBc at the summer, which the first integrator cuts to about -64 dBc at the input. The transistor converter with a -6 dBFS tone near 100 kHz read 62.5 dB at tt, while the loop model, whose summer was a clipped straight line, read 68 to 70.6 dB. model_match compared DC means only, where the first integrator's gain hides the summer's curve.

The ratio of signal to bound is fixed by the rows (the bound is 3.7 to 4.0 k2 and the signal needs 2 k2), and the tails' headroom at ss -20 C fixes the drop across the degeneration. A wider pair in weak inversion gains about a factor of 2 at most, so the pair has to be linearised rather than resized.

## Attempts

The attempts were design-time decks of the summer with the bias cell, the NRZ minor DAC and the extracted VCO's tune inputs, ramped as summer_dc ramps it, outside the project's benches. HD3 is that of the summer's current for a 0.63 V sine, worst of the nine corner points.

- Tails of 70 uA, so the pair steers only an eighth of them at -6 dBFS, with the bound set by output sources of 35 uA and one-way PMOS cascodes at the outputs. HD3 was -90 dBc at tt but -46 dBc at ss -20 C, where the tails lost their saturation, and the bound fell to 3.4 k2 at 100 C because it rested on the difference of the fold sinks and the tails.
- The pair at a constant current and an nfet shunt from its source to the fold node (a flipped voltage follower). At ss -20 C the pair's drain-source voltage fell to 46 mV, and the transfer was worse than before (HD3 -27 dBc).
- A sense pfet at a held current, mirrored onto the gate of a pfet shunt that carries the rest of each tail. Without a cascode on the sense device its drain-source voltage moved with the input, and HD3 stayed between -45 and -74 dBc. A level shift of 0.15 to 0.3 V at 1 uA on the sense gate, with a cascode on the sense device, fixed that, but the gate's RC delay and a slow mirror pole gave a step response of 10 to 15 ns with 30% overshoot. A cascoded mirror gained 3 dB of HD3 but left gmin and source stepping without an operating point in front_noise at ss sample 8 under ngbehavior=hsa. The transient operating point that ngspice then used had the OTA at its rails, and the bench read -11 dB of OTA gain.

## Fix

Each side now has a sense pfet (w 8, l 1) that carries a held 2.5 uA. Its source follows the divided integrator output at a fixed Vsg, so the current in the 27.6 kohm degeneration is 0.4 of the integrator output over 27.6 kohm. A pfet shunt carries the rest of the tail into the fold node, and its gate is driven by the sense current, mirrored against its source. The sense device is cascoded by a pfet whose gate is the unshifted tap. The sense gate sits 0.15 V above it, through 20 kohm carrying 7.5 uA, so the sense drain-source voltage stays fixed. The drive stops at two tails of 18.5 uA less one sense current.

The new devices raised the VCO phase-noise estimate of model_sndr at ss sample 4, the row's worst seed, from -107.19 to -106.77 dBc/Hz, and that seed read 65.73 dB. The sense mirror's diode and copy carried most of the new current noise. Degenerating them with 40 kohm brought the estimate back to -107.16 dBc/Hz but raised the diode's voltage, so HD3 at ff 100 C fell to -57 dBc, and front_noise at ss sample 8 again lost its operating point. Wider mirror devices (w 8) with 10 kohm give -107.07 dBc/Hz and keep both, and 27.6 kohm of degeneration instead of 28.8 restores the slow corner's Gsum (26.4 against the pair's 26.4 uA/V at ss -20 C). A working-tree run of model_sndr at ss then read 66.55 to 68.16 dB over its ten samples.

In the design-time decks, HD3 at 0.63 V is -66.7 dBc at ff 100 C and -70.1 to -91.7 dBc at the other eight points, HD2 is below -77 dBc, Gsum is 24.6 to 34.0 uA/V and the bound is 3.77 to 3.91 k2. A small step settles to half in 6.5 to 7.5 ns with 7 to 12% overshoot, where the pair took 0.7 ns. The loop model with a first-order lag of up to 15 ns in the summer showed no change in SNDR or in acquisition (scripts/slip_recovery.py with the lag added, in a scratch copy).

## Gsum for the drawn VCO

The whole sign-off run of commit 8120689 read 65.97 dB for row sndr at ss sample 4 (SQNR 67.09 dB, HD2 -72.2 dBc, k1 0.21), which the working-tree run above had not shown, and so dac_unit_short could catch nothing. The cause is k1. Gsum of 28.8 uA/V was chosen for the schematic VCO's Kvi of 0.0227 per uA, and the drawn VCO's 0.0202 per uA left k1 at 0.26 at tt and 0.21 to 0.24 at ss, under the loop design's 0.29. The same sample's parameters with Gsum and the summer table scaled by 1.15 read 66.68 dB.

The degeneration went from 27.6 to 24.6 kohm. summer_dc reads Gsum 27.5 to 37.9 uA/V (32.2 at tt), the bound 3.84 to 3.92 k2 and the tail margin at least 173 mV, and search_leak at most 0.045% (`signoff sim signoff/nipringadc.toml summer_dc search_leak`). A small step settles to half in 6.6 to 7.5 ns with 5 to 10% overshoot at tt, ss -20 C and ff 100 C. The integrator output that carries a -6 dBFS tone falls to 0.54 V, where HD3 of the summer's current is -68.0 dBc at ff 100 C and -71.0 to -85.4 dBc at the other points (the design-time decks above). model_sndr (`signoff sim signoff/nipringadc.toml model_sndr --corner C --samples 10`) reads k1 0.27 to 0.30 at tt, and SNDR 68.71 to 71.54 dB at tt, 66.72 to 69.73 dB at ss (sample 4 the lowest) and 68.45 to 70.77 dB at ff. adc_tone at tt (`signoff sim signoff/nipringadc.toml adc_tone --corner tt`), then one record at tone phase 0, read 65.35 dB with HD3 -74.1 dBc and HD2 -83.2 dBc, against 61.4 dB at 27.6 kohm. Over four tone phases the same summer reads 62.86 dB, and the rest lies in the bins at the band edge (doc/failures/tone_band_edge.md). adc_fixed, adc_cal and model_match hold their rows (the same command with those benches).
