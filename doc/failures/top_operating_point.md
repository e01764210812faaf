# Converter operating point did not converge

The first adc_fixed run at tt started from an operating point. ngspice went through dynamic and then true gmin stepping for several minutes without converging, because the ring, the sense-amp latches and the flip-flops have no single DC solution. A failed operating point would silently become a transient one and leave the latches metastable. The converter benches (adc_fixed, adc_cal, vco_cal) now start with every node at zero (`uic`) and ramp the supply, the bench buffer supply and vref from 0 to their values in 0.2 us, so the bias cell starts as it does on a chip.
