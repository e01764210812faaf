# DAC stand-in off balance in ota_ac

In the first version of the ota_ac testbench the stand-in for the main DAC's balanced state used one device of 5 times the reference width for each 50 uA source and sink. The sink gave 54.5 uA and the source 50.4 uA with matched drain voltages, so about 4 uA left each virtual ground through Rin and vgp sat at 0.879 V instead of 0.9 V. The error comes from the narrow-width dependence of the threshold, which differs between a 4 um and a 20 um device. Each source and sink is now five copies of the reference device, and vgp sits at 0.901 V. The same effect makes the OTA's own wide mirror devices run about 10% above their nominal ratio (220 uA in each output branch), which is included in the measured supply current.
