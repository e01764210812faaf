# CMFB phase margin of 55 degrees

The first cut of the OTA had its first-stage loads (m3, m4) and the CMFB diodes (m11, m12) at L = 1 um. The CMFB loop showed 55 degrees at tt and 54.6 degrees at 100 C, with no margin left for the corners. The diode node carried about 0.5 pF of gate capacitance at 20 uA, which put a pole near 60 MHz, only twice the loop crossing. The loads and diodes now use L = 0.5 um at the same current density and mirror ratio, which quarters that capacitance. The CMFB margin rose to 66 to 74 degrees over all corners and temperatures, at a cost of about 1.5 dB of DC gain.
