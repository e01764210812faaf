# VCO range at the crossings

scripts/crossings.sh ran the shortest benches at the crossings of the ranges (runs/crossings.txt, commit a7fd5b6). At ss MOS with low resistors and MIM (-20 C, 1.71 V) the ring at code 16 ran at 15.61 MHz, 1.25 of tt, and vco_tune read a 2.21% step next to the calibrated code. At ff MOS with high resistors and MIM (100 C, 1.89 V) it ran at 8.49 MHz, 0.68 of tt, and code 31 reached only 11.11 MHz, so no code reaches 12.5 MHz there.

The local reference makes the frequency go as one over R C, and the ring still falls about 0.2% per kelvin. The locked corners pair the fast MOS corner with low passives and heat, and the slow one with high passives and cold, so the two terms partly cancel there (0.84 to 1.14 of tt). The crossings add them. A reference current that rises with temperature, or a resistor whose corner and temperature coefficient offset those of the load capacitance, would take most of it out. Neither has been tried yet.
