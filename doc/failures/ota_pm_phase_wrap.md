# OTA phase margin read through a wrapped phase

With the Miller capacitors of the OTA returned to the opposite outputs, ota_ac at tt still reported a phase margin of 357 to 363 degrees and passed the ota_pm row. The bench took the margin as 180 degrees plus the continuous phase of the loop gain at its last 0 dB crossing. Once the compensation turns into positive feedback, the continuous phase climbs past zero (+183 degrees at 27 C), and 180 plus that value is no margin at all.

The phase at the crossing is now taken into (-360, 0] before the margin is formed, for the differential and the common-mode loop alike. The normal OTA reads the same margins as before (98.8 degrees differential and 70.7 degrees common-mode at tt and 27 C), and the swapped capacitors read 0.5 degrees, so the row fails. The swap is kept as the planted fault tests/faults/ota_compensation_swap.patch.
