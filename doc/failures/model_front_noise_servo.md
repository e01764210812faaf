# front_noise: a servo of gain 1 left the integrator's outputs 0.5 V apart

In the clean-clone CI run of commit 312ee0b, model_sndr gave no figure at ss sample 8: front_noise's operating point failed under gmin and source stepping (ngbehavior=hsa), the transient operating point that ngspice then used left the OTA out of its linear range, and the deck read -11.2 dB of OTA gain and no gain crossing.

## Cause

The deck holds the main DAC's clock low, so the units steer to one side, and a DC servo on the inputs balances their current. The servo's gain was 1, so at rest the outputs stood apart by the whole correction that the inputs needed: in that run outp and outn stood 0.24 to 0.51 V apart at every tt and ss sample (0.65 and 1.16 V at ss sample 8), and only at ff, where the units steer nearly four each way, were they within 7 mV. The OTA's figures were thus read a quarter volt off its output common mode, and at ss sample 8 that state had no operating point that the steppers found.

## Fix

The servo's DC gain is 30, and its capacitor is 3 mF instead of 1 uF, so the loop's unity gain falls from about 256 Hz to about 2.5 Hz and the loop is open over the noise band from 1 kHz. Run on the headers and cells of all 30 samples of that CI run, with ngbehavior=hsa, the deck found its operating point at each, with the outputs within 17 mV of each other. The OTA gain rose by 0.05 to 0.33 dB at tt and ss and did not move at ff, and the noise density moved by less than 0.1% except at ss sample 8, which now reads 8.28e-15 V2/Hz with 64.16 dB of gain. A gain of 100, run once at ss sample 8 without ngbehavior=hsa, gave a false operating point with the outputs at 2.56 and 0.10 V, outside the supply. With the fix, `signoff sim` of model_sndr ran all ten samples at each corner: 64.47 to 68.22 dB at tt, 61.65 to 65.92 dB at ss and 68.36 to 70.65 dB at ff (commit 4bfd672).
