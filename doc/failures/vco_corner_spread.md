# VCO frequency spread over corners

At code 16, with the bias cell feeding ib and 20 fF on each phase, the ring ran at 12.26 MHz at tt 27 C but at 6.61 MHz at ss 100 C and 15.88 MHz at ff -20 C, which is 0.54 to 1.30 of typical against the required 0.80 to 1.18. At ss (-20 C and 100 C) the ring did not oscillate at code 0.
Operating points put the master current at 9.5 uA (tt), 7.1 uA (ss 100 C) and 13.1 uA (ff -20 C), so the current alone spreads by -25% and +38%, well beyond the 14% of the resistor corner. The extra spread comes from the narrow 0.42 um unit devices, whose current follows the narrow-width threshold, and from the two tune copies, whose common-mode parts pass through unequal paths (one PMOS copy, one PMOS copy and NMOS turnaround) and no longer cancel at the corners.
Frequency per unit of master current also falls by 28% at ss 100 C, so the delay is not set by the starving current and the oxide load alone.
No fix has been run yet. The next steps are wider units in their own diode, a tune path whose common-mode current never reaches the master, and a check of which ring device limits the delay at ss hot. The cause of the stopped ring at ss code 0 has not been found.
