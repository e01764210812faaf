# Integrator clipping made the loop slip for ever

The first closed-loop run at tt, with -0.25 V at the input, drove the integrator outputs to the rails (outp 0.03 V, outn 1.78 V) within 0.2 us of closing the loop, and the code then cycled through every level with a mean near 4 instead of 2. The loop closes at a random phase between the VCO and the fs/4 reference, so it may first have to slip. While it slips, the mean code is about 4, the integrator keeps integrating the input, and once its drive through the summing resistors exceeds the full output of the NRZ minor DAC (4 k2 steps a clock), no code can stop the VCO and the slip never ends. The loop model with a random start phase showed the same: 23 of 64 starts at +-0.25 and +-0.3 V never locked with the drive unbounded, and none failed with the drive bounded at 3 to 4 k2. The summing resistors were replaced by a degenerated PMOS pair (cell summer) whose tail current bounds the differential tune drive at 20 uA, 6.4 NRZ minor-DAC units or 3.2 k2, from the same bias units as the minor DAC so the ratio holds at every corner.
