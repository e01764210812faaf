# Start-up pull-up aborts the ss corner

The weak pull-up of the bias start-up was first drawn as a pfet_01v8 of 0.42 um by 20 um. At the ss corner ngspice stopped with a fatal BSIM4 parameter check (Pclm is not positive) in the model bin chosen for that geometry, so no ss run gave a figure. The device is now 0.42 um by 10 um, which selects a healthy bin and gives about 0.8 uA at ss, -20 C and 1.1 uA at tt.
