# Asymmetry read low at the default tolerances

The first dac_asymmetry runs held the virtual grounds with ideal sources through 1 Ohm and used trapezoidal integration with a 50 ps step limit. The holding-source currents rang from one time point to the next with an amplitude of several microamperes, so the plateau currents between transitions could not be read. Gear integration removed the ringing.

With gear and the default tolerances, the per-unit asymmetry at tt still came out 35% low (-0.053 mV against -0.083 mV from a run with 5 ps fixed steps). The rise charge was the sensitive part, because each transition lasts about 200 ps. A smaller step limit alone did not converge in a useful time (15 ps gave -0.089 mV). reltol=1e-4 with trtol=0.3 and no step limit gives -0.083 mV, within 1% of the 5 ps run, at about 40 s for the whole bench. front_offset uses the same settings, because the asymmetry is part of its offset.

The converter benches run at reltol=3e-3 with KLU, so the asymmetry part of their offset may be read low in the same way.
