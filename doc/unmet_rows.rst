Rows not met
============

A row of the specification that still misses after three recorded attempts
stays on signoff/pending with its best figure. The attempts are described in
the failure notes named below.

vco_step on the schematic
-------------------------

The coarse step next to the calibrated code must stay at or under 2%. In the
whole signoff run of commit a7fd5b6 it read 1.55% to 1.92% at eight of the nine
points and 2.04% at ff and -20 C, where the ring runs fastest (1.14 of tt at
code 16) and so calibrates at a low code (8). The frequency goes as the unit
current to about the power 0.8, so the step next to code c is close to
0.8/(34 + c), and the tt span rows fix the fixed part at 34 units. A step of 2%
with margin therefore needs the fastest point to calibrate at code 9 or above,
which needs its code-16 frequency within about 1.10 of tt.

==  ==========================================  ===============================  =================================
#   Attempt                                     Result                           Note
==  ==========================================  ===============================  =================================
1   Count waits 200 ns per code                 carry step read 14% large        vco_step_settling.md
    before the five-period count                before, mean step after
2   Local VGS/R reference, replica devices at   nine points 0.84 to 1.14 of tt   vco_corner_spread.md,
    the ring's density                          (was 0.54 to 1.30)               vco_reference_temperature.md
3   Dense and mixed replicas                    0.80 to 1.20 and 0.81 to 1.14    vco_reference_temperature.md
4   res_xhigh_po reference resistors            1.37 spread, ff -20 C faster     vco_reference_temperature.md
5   Bias-cell current into the unit diode       1.36 spread, resistor corner     vco_reference_temperature.md
                                                dominates
==  ==========================================  ===============================  =================================

Attempts 4 and 5 also showed that the ring at a fixed current spreads over only
1.16 across the nine points. The poly resistor's corner sets most of the
spread, so a reference that does not follow it is the next step. Best figure:
2.04% at ff, -20 C (commit a7fd5b6).
