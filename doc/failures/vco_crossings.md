# VCO range at the crossings

scripts/crossings.sh ran the shortest benches at the crossings of the ranges (runs/crossings.txt, commit a7fd5b6). At ss MOS with low resistors and MIM (-20 C, 1.71 V) the ring at code 16 ran at 15.61 MHz, 1.25 of tt, and vco_tune read a 2.21% step next to the calibrated code. At ff MOS with high resistors and MIM (100 C, 1.89 V) it ran at 8.49 MHz, 0.68 of tt, and code 31 reached only 11.11 MHz, so no code reaches 12.5 MHz there.

The local reference makes the frequency go as one over R C, and the ring still falls about 0.2% per kelvin. The locked corners pair the fast MOS corner with low passives and heat, and the slow one with high passives and cold, so the two terms partly cancel there (0.84 to 1.14 of tt). The crossings add them. A reference current that rises with temperature, or a resistor whose corner and temperature coefficient offset those of the load capacitance, would take most of it out. Neither has been tried yet.

The other two crossings were run later (runs/crossings.txt, commit d96551e). At ss MOS, -20 C and 1.89 V, and at ff MOS, 100 C and 1.71 V, both with the passives at their paired corner, the ring at code 16 runs at 12.47 and 12.13 MHz and every row of the short benches holds, with steps of 1.90% and 1.80%. vco_tune at ff MOS with high passives and 100 C confirmed that code 31 reaches only 10.43 MHz. The runs of the reference since then show that the resistor's corner, not the MOS corner, sets most of the spread (see the note on the VCO reference and temperature).

On the extracted VCO of commit 6497887 (N0 38, node loads for the drawn wiring, vco_tune with the long count of commit 8cf4269) the four crossings were run again (runs/crossings_extracted.txt). At ss MOS with low passives, -20 C and 1.71 V, the ring at code 16 runs at 15.59 MHz and vco_tune reads a 2.10% step. At ff MOS with high passives, 100 C and 1.89 V, it runs at 8.25 MHz and code 31 reaches 10.92 MHz, so 12.5 MHz is out of reach. At the other two crossings the ring at code 16 runs at 12.62 and 11.83 MHz and the steps are 1.72% and 1.52%. Every startup figure holds. The cause and the fix named above are unchanged.
