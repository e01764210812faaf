# Converter at ss calibrates to the top code

In the whole signoff run of commit a7fd5b6, adc_cal at ss (1.71 V, -20 C, resistors and MIM high) ended its search at code 31 and read a gain error of -5.98%, with the mean code at -0.25 V a quarter code high (2.25). At the same corner vco_cal found code 14 and vco_tune code 15, and adc_cal at tt found code 18 where vco_cal found 14.

So in the converter the ring runs much slower during the search than in the VCO benches, most at ss. The benches differ in what feeds the tune nodes: vco_tune drives them through resistors from 0.9 V, vco_cal through held currents that stand in for the minor DACs and the summer, and adc_cal through the real blocks with the integrator in reset. With the retune the summer's tails carry 17.5 uA instead of 10 uA, and their headroom at 1.71 V and -20 C, under a pair whose gates sit at the OTA's output common mode, is the first suspect. A current shortfall on one side of the tune nodes would also show as the offset seen at -0.25 V.

An operating point of the summer cell alone (inputs at 0.9 V, tune nodes held at 0.55 V, a 10 uA reference into ib) confirms the headroom problem. The tail device keeps 0.29 V at tt and 0.56 V at ff, but only 0.077 V at ss, where each tail delivers 11.8 uA instead of 17.5 uA (16.9 uA at tt, 17.1 uA at ff). The pair's gates sit at the integrator's 0.9 V output common mode, and the low-threshold pair's source-gate voltage at -20 C leaves the tail in triode at 1.71 V. At ss the drive bound is therefore about 2.7 k2 instead of 4.0 k2, and the common-mode current into the tune nodes is 5.7 uA short on each side.

This confirms the tail in triode but not yet that it causes the search to end at code 31, because a common-mode change should largely cancel in the VCO's tune mirror. The fix for the tails is more headroom: a wider pair, a lower input common mode into the summer, or a tail with a smaller saturation voltage. The search at ss has to be rerun with that fix before the cause is closed.

## Fix

The summer's pair was widened to 48/0.35 um (low-threshold PMOS at the kit's shortest length for that device, near weak inversion), and its mirror diode and tails were made four times wider at the same length, so the tails saturate at about 0.15 V. The degeneration went from 62 to 64 um a side to hold the transconductance. Operating points of the summer alone (build/me/summer, inputs at 0.9 V, tune nodes at 0.55 V) gave:

| Corner | Tail voltage (V) | Tail current (uA) | Gsum (uA/V) |
|---|---|---|---|
| tt, before | 0.287 | 16.9 | 27.3 |
| ss, before | 0.077 | 11.8 | 61.3 |
| ff, before | 0.564 | 17.1 | 27.4 |
| tt, after | 0.589 | 17.3 | 27.4 |
| ss, after | 0.314 | 17.1 | 26.3 |
| ff, after | 0.900 | 17.4 | 28.8 |

With the tails in triode the source nodes of the pair saw the tails' low output resistance, which shunted the degeneration and doubled the transconductance, so k1 at ss was about twice its design value. After the fix, adc_cal at ss (`signoff sim` of the converter configuration, commit d96551e) calibrates to code 25 and reads a gain error of +0.12% and an offset of -0.04% FS. The OTA rows are unchanged within 0.5 dB and 1 degree, although the wider pair adds gate capacitance to each integrator output (ota_ac at tt, ss and ff after the change: worst 67.3 dB, 71.5 MHz, 93.1 and 65.6 degrees).

## The fix broke the input range at tt

In the whole signoff run of commit 18c8f49 (.ci/run in a clean clone), which held the wider summer together with the quantizer's edge loads, adc_fixed at tt lost the loop on the negative side. Over the window at -0.45 V the code ran between 0 and 7 around a mean of 2.9 instead of 0.4, and it kept doing so through the window at -0.25 V (mean 2.53 instead of 2.0), so the row values were a gain error of -13.1%, an offset of 2.47% FS and a dc_range error of 2.44 codes. The positive side held (7.56 at +0.45 V, 5.98 at +0.25 V). adc_cal, which has no window beyond 0.25 V, read -0.05% (tt), -0.20% (ff) and +0.64% (ss) gain in the same run.

The old summer delivered 18.2 uA at a 0.6 V input difference at tt, above its nominal 16.9 uA, because its tail gained current as the source node rose. The wider summer is linear to 16.4 uA at 0.6 V and stops near its 17.3 uA tails, so a steady drive of 3.6 k2 (15.75 uA at -0.45 V) leaves little room for the shaped quantization error on top, and the loop model puts the upper limit for slip recovery at 4.2 k2. Why only the negative side fails has not been found. The quantizer change alone did not break the range (adc_fixed at tt, old summer with the edge loads: -0.32% gain and 0.149 code), so the summer was returned to its previous sizes, and gain at ss is pending again. A summer that keeps its tails saturated at ss and still delivers about 4.1 k2 at the input swing of a 0.45 V input is the next attempt, and it must be checked with adc_fixed at tt and adc_cal at ss together.

## Third attempt: dividers and a folded pair

The summer of commit d05999b takes 0.68 of the integrator outputs through res_high_po dividers, which shift the pair's gates down so the tails stay saturated at ss -20 C, and folds the pair's drains into cascoded sinks near 0.3 V so the pair steers its whole tail current within the OTA's output range (doc/failures/summer_drive_bound.md). Its gates are held at vss while the loop is open (doc/failures/summer_search_leak.md). adc_cal at ss (`signoff sim signoff/nipringadc.toml adc_cal --corner ss --out build/runs/adc_cal_ss`, commit d05999b) calibrates to code 14 and reads a gain error of +0.12% and an offset of -0.09% FS, with mean codes of 2.010, 3.990 and 5.979 at -0.25, 0 and +0.25 V. adc_fixed at tt on the same commit loses the first range window at -0.45 V to a slip after the loop closes (1.22 codes, doc/failures/top_range_acquisition.md).
