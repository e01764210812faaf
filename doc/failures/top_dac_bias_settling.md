# Main-DAC gate line settles 2 us after the supply

In the first converter run the virtual grounds rose to 0.975 V while the loop was still open, and to 1.13 V after it closed, so the OTA lost its inputs' common mode. A run of bias, integrator and dac_main alone showed the DAC reference still far from its operating point 0.4 us after the supply ramp (gate line at 0.40 V, 0.43 uA in the degeneration resistor). The eight unit sinks of W/L 28/14 put about 27 pF of gate capacitance on that line, which the 10 uA reference charges in about 2 us (90% at 1.9 us at tt). The unit currents are therefore short for the first 2 us and the excess of the common-mode sources lifts both virtual grounds. adc_fixed now closes the loop 3 us after the ramp. In adc_cal the 7.2 us search covers it. A helper on the gate line would shorten the start-up, and it is left for the next revision.
