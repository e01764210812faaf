# Phase outputs collapse under the quantizer load

With the quantizer cell as load, the code-0 run at tt showed ph0 swinging only between about 0.6 V and 1.57 V, pulled by each clock edge, while ring node a0 kept its full rail-to-rail ramps at 9.3 MHz.
The output inverters are starved to about 1.2 uA at code 0 so that their edges last about one stage delay, but the quantizer averages neighbouring phases through 50 kOhm res_high_po resistors, a DC load of up to about 18 uA on each phase, and the sampler kickback lands on the same weak nodes.
The frequency in vco_tune and startup is therefore taken on ring node a0, with a hysteresis check, and never on ph0, which would count extra 0.9 V crossings.
The output stage and the quantizer input have to be settled together. Either the averaging network goes, because the slow-edged ph[k] and ph[k+5] already cross midway between their edges, or the outputs are given about 30 uA of drive and a 200 fF load each to keep edges near 10 ns, which costs roughly 40 uA more.

The outputs became starved inverters with about 35 uA at code 16 (twice the averaging load), each into about 140 fF of gate oxide, so each edge still lasts about one phase step. vco_tune now holds every phase output within 10% of both rails at every corner (rows vco_output_high and vco_output_low).
