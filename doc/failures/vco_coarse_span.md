# VCO coarse span short at typical

With a fixed part of 44 units, the startup bench at tt (27 C) gave 10.38 MHz at code 0, 13.04 MHz at code 16 and 15.51 MHz at code 31, so both span rows would fail once code 16 is set to 12.5 MHz.
The frequency is not proportional to the master current. An operating-point check showed the tune copies leave a net 1.6 uA in the master at zero tune drive, because the NMOS copy sees about 1.2 V of drain voltage and its diode only 0.6 V, and a fit of frequency against master current gave a further intercept near 1.9 uA.
Together these act like about 17 extra fixed units, so the array covered only 1.49:1 instead of 75:44.
The fixed part was cut to 24 units and the node loads shortened to put code 16 back near 12.5 MHz, which gave 12.52 MHz at code 16 and 15.73 MHz at code 31 with an ideal 10 uA reference.
Longer tune mirrors (L of 1 um or more) would remove most of the copy offset and let the fixed part grow back toward 44 units.
