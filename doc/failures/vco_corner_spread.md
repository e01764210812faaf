# VCO frequency spread over corners

At code 16, with the bias cell feeding ib and 20 fF on each phase, the ring ran at 12.26 MHz at tt 27 C but at 6.61 MHz at ss 100 C and 15.88 MHz at ff -20 C, which is 0.54 to 1.30 of typical against the required 0.80 to 1.18. At ss (-20 C and 100 C) the ring did not oscillate at code 0.
Operating points put the master current at 9.5 uA (tt), 7.1 uA (ss 100 C) and 13.1 uA (ff -20 C), so the current alone spreads by -25% and +38%, well beyond the 14% of the resistor corner. The extra spread comes from the narrow 0.42 um unit devices, whose current follows the narrow-width threshold, and from the two tune copies, whose common-mode parts pass through unequal paths (one PMOS copy, one PMOS copy and NMOS turnaround) and no longer cancel at the corners.
Frequency per unit of master current also falls by 28% at ss 100 C, so the delay is not set by the starving current and the oxide load alone.
The VCO was redesigned. The starving current now comes from a local reference, VGS/Rn plus VSG/Rp of replicas of the ring's push and pull devices, so the stage delay goes as R times C (doc/failures/vco_reference_temperature.md). The diode, the fixed part (34 units) and the coarse bits share one 2 by 8 um unit, and the two tune paths meet at the master through one 1:1 mirror, so their common-mode currents cancel. In the startup bench the ring at code 16 then runs at 10.54 MHz (ss 100 C) to 14.23 MHz (ff -20 C), 0.84 to 1.14 of tt 27 C, and runs at codes 0 and 31 at all nine points. What is left of the spread is mostly temperature.
