# Common-mode source ratio at the fast corner

With fixed x patterns, the net current that dac_main puts into vgp must equal (4 - count) x 12.5 uA within 1%. At ff (1.89 V, 100 C) it is 1.07 uA high at code 0 and 0.85 uA high at code 4, which is 2.1% of the 50 uA full scale. The differential current, half of vgp minus vgn, stays within 0.4% at every corner, so the error is common mode. It comes from the PMOS common-mode sources, which deliver 5.11 times the 10 uA ibp current at ff against 5.04 at tt and 5.01 at ss, while the degenerated NMOS units track their reference through the resistor ratio. Part of it (0.6% at ff) is the 20 MOhm output resistance of the testbench's current sources. The proposed fix is to degenerate the PMOS sources with res_high_po as well, which needs the ibp pin to accept about 0.25 V less than its present 0.66 V at ss. It is not applied in the first cut.
