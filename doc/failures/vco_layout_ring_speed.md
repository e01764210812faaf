# Extracted ring runs at less than half its schematic frequency

With the ring halves mirrored about a shared n-tap and each stage in one cluster, vco_tune on the extracted netlist at tt gave f_max_mhz 6.64 at code 31, and code 0 gave fewer than two rising edges on a0 in the bench's window (f_min_mhz 0). The schematic gives 9.31 to 15.65 MHz. Because 12.5 MHz is out of reach, max_step_pct (0.76%) is taken at code 31 and does not stand for the calibrated step.
The same extracted netlist with its wiring capacitors removed gives 8.27 to 14.54 MHz and a step of 1.82%, so the devices as drawn cost about 7% and the wiring the rest. Each ring node carries 28 to 50 fF of wiring (a3 and b3, which carry the twist, are the highest), which is comparable to the gate and node-load capacitance that the schematic puts on it. About 8 fF is to the substrate, and the rest is coupling to the supplies, the bias tracks, the partner node and the phase outputs.

The channel-and-track wiring of the script is not compact enough for the ring. Either the stages get a compact layout of their own (shared diffusion in the starved stacks, nfet and pfet drains joined in metal 1 without a channel, keepers abutted to their stage) or the schematic allows for about 30 fF a node, for example by taking the same capacitance out of the gate-oxide node loads. The second changes spice/vco.spice and was not done.
