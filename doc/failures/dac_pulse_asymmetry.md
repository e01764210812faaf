# Main-DAC pulse asymmetry over budget

The dac_asymmetry testbench measures each main-DAC unit's rise and fall charge error against an ideal step at the nominal switching time (0.55 T after the sample) and refers it to the input at zero input, where every unit rises once and falls once every two clocks. The budget is 0.3 mV. The committed dac_main gives the following.

| Corner | Eight times the worst unit | Sum over the units | All units toggling together |
|---|---|---|---|
| tt | 0.72 mV | -0.69 mV | -0.69 mV |
| ss | 0.78 mV | -0.73 mV | -0.71 mV |
| ff | 0.49 mV | -0.46 mV | -0.47 mV |

Every unit keeps its current on vgp about 26 ps too long at tt (29 ps at ss, 18 ps at ff), which is 0.66 fC a pulse. The code therefore reads low by an amount that follows the transition density, and a tone would carry a term at twice its frequency.

The cause is the switch drive. The vgp-side NAND is driven by the slave output dn, and the vgn-side NAND by d, which is dn after the output buffer. The weak pull-up xmnandpp1 delays the sp rise to make up for the extra inversion, but the switch crossing on a rising bit still comes earlier than on a falling bit. The skew also moves with process, because the delay of a weak PMOS and that of an inverter do not track.

A longer xmnandpp1 (0.25 um instead of 0.15 um) centres tt but gives 0.13, 0.32 and 0.29 mV at tt, ss and ff. The spread over the corners is nearly as wide as the window, so no single length holds every corner.

The proposed fix makes the drive symmetric. An inverter on b gives its complement, and a second slave transmission gate, a copy of xmtgsn and xmtgsp, passes it to a new node dp on the same clock edge as dn. The vgn-side NAND takes dp instead of d, xmnandpp1 is sized like xmnandnp1 (1 um), and a dummy of the output buffer with 10 fF loads dp as the buffer and the d wire load dn. In a trial copy of the cell the figures become the following.

| Corner | Eight times the worst unit | Sum over the units |
|---|---|---|
| tt | 0.064 mV | -0.049 mV |
| ss | 0.105 mV | -0.061 mV |
| ff | 0.031 mV | -0.023 mV |

The front_offset systematic offset at tt falls from -0.74 mV to -0.06 mV with it. The change adds six MOS and 10 fF to each unit (48 MOS in the DAC), and the switching moves about 80 ps earlier, to 0.42 ns after the falling clock edge at tt. It is applied in spice/dac_main.spice, and dac_asymmetry holds it as row dac_pulse_asymmetry at every corner.
