# VCO reference trades temperature against process

The starving current was taken from a local reference, VGS/Rn plus VSG/Rp of replica push and pull devices at 5 uA each, so that the stage delay goes as R times C. With the replicas at about the ring's current density (nfet 0.8/0.15, pfet lvt 1.6/0.35), the code-16 frequency held within -7% and +2% over the MOS and resistor corners at 27 C, but fell by 0.2% per kelvin, from 1.09 of typical at -20 C to 0.85 at 100 C (quick decks with the ngspice kit library, VCO with the averaging resistors as load).
The replica VGS falls with temperature faster than the switching point of the ring, whose frequency per unit of current hardly moves with temperature at tt.
Replicas at high density (w 0.5, l 4) cut the drift to 1.7% at -20 C and -4.8% at 100 C, but the ring then ran 11% slow at ss MOS alone and the nine points spread from 0.80 to 1.20. Mixing one dense and one sparse replica gave 0.81 to 1.14.
The low-density replicas were kept (0.83 to 1.10 over six of the nine points, ratio 1.33). The drift at 100 C needs a current that rises with temperature, for example a ΔVGS term from a weak-inversion pair, or a resistor with a lower temperature coefficient in Rn and Rp.

A second attempt replaced both reference resistors with res_xhigh_po (w 0.35, l 14.7, 108 kOhm), whose resistance holds within 0.1% from -20 to 100 C where res_high_po rises 6.6%. In the startup bench (build/me/vco of the working tree after commit d96551e) the code-16 frequency at tt moved from 1.09 and 0.85 of typical at -20 and 100 C to 1.07 and 0.87, but the resistor's own corners are wider, so ff at -20 C rose from 14.23 to 14.53 MHz and ss at 100 C stayed at 10.64 MHz. The nine points spread over 1.37 instead of 1.35, so res_high_po was kept. The remaining fix is a share of the reference from a source that rises with temperature, which gives up part of the process tracking of VGS/R; it has not been simulated.

Two further runs of the startup bench separate the terms (same working tree). With an ideal 11.5 uA source in place of the reference, the code-16 ring spreads only from 0.905 of typical (ff, 100 C) to 1.047 (ss, -20 C) over the nine points, a ratio of 1.16. At a fixed current the ring is faster at ss than at ff, because its loads are gate oxide, and it slows about 0.08% per kelvin. Fed from the bias cell's 10 uA (vref over a res_high_po resistor) through a PMOS mirror, the ring spreads over 1.36 again, because the resistor corner moves the current by about 15% and the locked corners pair slow MOS with high resistance. The VGS/R reference has the same resistor term. A current that does not follow the poly resistor's corner is therefore the fix, for example a switched-capacitor reference at the sampling clock with MIM ring loads, so that the frequency goes as the clock times a capacitor ratio. That is a new reference block, and it has not been built.

The same runs showed that the startup bench fed its code-31 ring from ib_m0, which has carried five 2.5 uA units since the minor-DAC retune, so that ring ran at 12.5 uA. The bench now takes the fifth unit away with a quarter-size diode beside the ring's own.
