# The ring's lowest code runs fast in the converter's own loads

Row vco_span_low holds code 0 at most 9.375 MHz at tt, and vco_tune reads 9.227 MHz there. vco_tune drives each tune node from 0.9 V through a resistor, which by its value puts about 2 uA into it (an estimate from the resistor and the tune node's 0.7 V, not read from a run). In the converter during the coarse search the tune nodes carry the summer with its gates held and both minor DACs, and the new bench vco_span_loaded (extracted VCO, quantizer, summer, both minor DACs, bias, clock and enable buffers as the top level joins them, loop_en low, d held at 00001111) read code 0 at 9.388 MHz on the design with the summer's two capacitors already of the kit (`signoff sim signoff/nipringadc.toml vco_span_loaded --corner tt`), above the limit, and code 31 at 15.775 MHz.

## Cause

The summer returned the fold current only (40 uA a side), so each tune node carried the shunt's 16 uA from the summer and lost the minor DACs' sinks: at the operating point at code 0 the network drew 20.9 uA from each tune pin. Each tune input of the VCO is a common-gate device over a 37.5 uA sink, so its gate path then carried 58.4 uA, where vco_tune's estimated 2 uA leaves about 35 uA. The two paths meet at pbias through the 1:1 tune mirror, whose diode is sized for the master's density near 44 uA: at 58.4 uA its drain sat 44 mV below pbias (1.176 against 1.220 V), the copy gave less current than the diode took, and the difference pulled the master up. At code 0 the master carries least current, so the error is largest there.

## Fix

The summer's output sources went from 80 to 112 fingers (40 to 56 uA a side), so the tune nodes take the minor DACs' sinks from the summer and the network draws 4.9 uA from each tune pin at rest. The gate paths carry 42.4 uA and the tune mirror's drain sits 9 mV from pbias at code 0. In design-time runs of the bench's deck over 0.5 to 1.5 us, code 0 read 9.212 MHz and code 31 15.673 MHz against 9.395 and 15.775 MHz before. summer_dc's rows and search_leak hold at every corner (summer_tail_margin 172.7 mV at ss -20 C, summer_drive_bound 3.84 to 3.91 k2, search_leak below 1e-6%; `signoff sim signoff/nipringadc.toml summer_dc` and `search_leak`). The bench itself, still counting from 0.5 us, read code 0 at 9.213 MHz and code 31 at 15.673 MHz, its two windows 0.012% apart (`signoff sim signoff/nipringadc.toml vco_span_loaded --corner tt`).

The bench counted from 0.5 us first, where the two windows of code 0 read 0.065% apart: the bias and the tune nodes were still settling. It now counts from 1.5 us.

## adc_tone with the change

adc_tone at tt read 62.86 dB before the change. With the kit capacitors alone it read 61.74 dB, with the 56 uA sources alone 61.80 dB (scratch copies), and with both 61.22 dB (clean-clone CI run of commit 312ee0b). At tt the MIM capacitor is a plain 49.8 fF, 0.4% below the ideal 50 fF it replaced. Runs of the design with both capacitors split into halves and with them 0.4% larger read 62.46 and 63.67 dB, so the shift lies inside the scatter of one run's figure (doc/failures/tone_band_edge.md) and no effect of the change on the tone is resolved.
