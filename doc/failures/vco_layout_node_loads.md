# Smaller node loads alone did not bring the extracted ring to 12.5 MHz

With every device written as the fingers that the layout draws, the extracted ring at the old sizes (N0 34, node loads w 2.07 l 0.45, reference resistors 108.8 um) gave 6.05 MHz at code 0 and 10.65 MHz at code 31 in vco_tune at tt (signoff sim signoff/vco.toml vco_tune --corner tt, samplers' input stage as load). The schematic with the same fingers gave 8.30 and 14.57 MHz, so the fingered master alone costs about 7%.

The first try cut the node loads to w 1.15 and raised N0 to 38, which narrows the span ratio f(31)/f(0) from 1.76 back to about 1.70. A short deck of three codes on the extracted VCO at tt gave 7.55, 10.23 and 12.72 MHz at codes 0, 16 and 31. The node loads are a small part of a ring node. Its own gates and drains and about 13 fF of wiring (couplings to the partner and the neighbours counted double) make up most of it, so even with no load device at all code 16 would stay near 12.9 MHz. A trial quoted earlier (w 1 at N0 34 giving 12.52 MHz at code 16) did not reproduce on the same layout.

Two ways to the missing 23% gave the same frequencies within 0.5% over tt and ff at -20 C: loads at w 1.15 with the reference resistors at 86 um, and loads at w 0.6 with the resistors at 96.5 um. The second was kept, because it needs 12% less reference current. With the resistors at 92 um the short deck gave 9.26, 12.61 and 15.71 MHz at tt, 13.68 MHz at code 16 at ff -20 C and 11.17 MHz at ss 100 C.
