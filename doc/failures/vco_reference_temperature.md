# VCO reference trades temperature against process

The starving current was taken from a local reference, VGS/Rn plus VSG/Rp of replica push and pull devices at 5 uA each, so that the stage delay goes as R times C. With the replicas at about the ring's current density (nfet 0.8/0.15, pfet lvt 1.6/0.35), the code-16 frequency held within -7% and +2% over the MOS and resistor corners at 27 C, but fell by 0.2% per kelvin, from 1.09 of typical at -20 C to 0.85 at 100 C (quick decks with the ngspice kit library, VCO with the averaging resistors as load).
The replica VGS falls with temperature faster than the switching point of the ring, whose frequency per unit of current hardly moves with temperature at tt.
Replicas at high density (w 0.5, l 4) cut the drift to 1.7% at -20 C and -4.8% at 100 C, but the ring then ran 11% slow at ss MOS alone and the nine points spread from 0.80 to 1.20. Mixing one dense and one sparse replica gave 0.81 to 1.14.
The low-density replicas were kept (0.83 to 1.10 over six of the nine points, ratio 1.33). The drift at 100 C needs a current that rises with temperature, for example a ΔVGS term from a weak-inversion pair, or a resistor with a lower temperature coefficient in Rn and Rp.
