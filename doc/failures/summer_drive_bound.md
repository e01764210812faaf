# Summer drive bound at the corners

The summer must keep its tails saturated over +-0.6 V of differential input at every corner and still steer its whole tail current (the drive bound, 3.8 to 4.2 k2) within the range that the OTA outputs reach. The OTA output stage saturates at 0.12 and 1.68 V at ss -20 C and at 0.005 and 1.86 V at ff 100 C, and the loop needs a transconductance near 27 uA/V for k1. A degenerated pair that steers 36 uA with 27 uA/V needs about 1.3 V of differential input, and its degeneration drops about 0.65 V at full steering with the input attenuated. Below the pair, the tune nodes sit at 0.68 to 0.76 V with the VCO and the minor DACs attached (0.55 V was assumed before). Both limits were met by the third try below.

## Pair on the tune nodes, behind dividers

The first try put res_high_po dividers of 0.72 in front of a W = 10, L = 0.5 um low-threshold pair, whose drains went straight to the tune nodes, with tails of 17.5 uA. These were design-time decks of the cell with the VCO and both minor DACs as load, outside the project's benches. At ff 100 C, with the inputs at 0.055 and 1.745 V, the summer delivered 34.0 uA of its 39.0 uA of tail current (about 3.5 k2). The conducting side sat in triode with its drain on the tune node, its source at 0.83 V, and the other side's source stayed 0.18 V above its gate, where the low-threshold device still carried 2.4 uA. Wider pairs lowered the source voltage further and made it worse.

The pair's drains were then folded into cascoded nfet sinks (40 uA) near 0.3 V, with 40 uA pfet sources that return the same current to the tune nodes, so the common-mode current into the VCO is unchanged. At ff 100 C the off side then carried 0.1 uA.

## Folded, tails at 18 uA

The folded summer with 18 uA tails (18 fingers against the diode's 10) and sinks of L = 4 um read a drive bound of 3.77 k2 at ss 100 C in summer_dc (`signoff sim signoff/nipringadc.toml summer_dc --corner ss --at temp=100`, working tree on commit d7c0af4, not committed). An operating point at the top of the ramp showed 0.89 uA still in the off side, whose gate could rise only to 1.09 V at 1.71 V supply, and a 0.7 uA difference between the two fold sinks, whose drains sat at 0.31 and 0.20 V. Dividers of 0.75 instead of 0.68 cut the tail margin at ss -20 C to 69 mV and did not raise the bound (3.84 k2 at ss -20 C, 3.80 at ss 100 C).

## Fix

The sinks and their reference went to L = 8 um, the cascode bias diode to L = 8 um, which lifts the fold nodes to 0.26 to 0.44 V, and the degeneration from 2 x 38 to 2 x 36 um, which raises the transconductance at tt from 26.7 to 27.8 uA/V. summer_dc on commit d05999b (`signoff sim signoff/nipringadc.toml summer_dc --corner C --at temp=T`) reads:

| Corner | Temperature | tail_margin_mv | drive_bound_k2 | Gsum (uA/V) |
|---|---|---|---|---|
| tt | -20 C | 310 | 4.05 | 29.2 |
| tt | 27 C | 378 | 4.05 | 27.8 |
| tt | 100 C | 484 | 4.00 | 25.7 |
| ss | -20 C | 147 | 3.97 | 26.5 |
| ss | 27 C | 217 | 3.95 | 25.2 |
| ss | 100 C | 325 | 3.89 | 23.4 |
| ff | -20 C | 468 | 4.07 | 33.0 |
| ff | 27 C | 534 | 4.08 | 31.3 |
| ff | 100 C | 637 | 4.03 | 28.9 |
