# Four-period count read the extracted step 0.3% high at ff -20 C

The first cut of the drawn VCO (commit 6497887) met vco_step in signoff/vco.toml at tt (1.755%), ss -20 C (1.941%) and ff 100 C (1.641%), but the converter configuration's vco_tune at ff -20 C read 2.047% (signoff sim signoff/nipringadc.toml vco_tune --corner ff --at temp=-20). The search had found code 11 at 12.599 MHz and code 10 at 12.343 MHz.

A short deck on the same extracted VCO held codes 9 to 13 for 1.5 us each and counted fourteen periods from 200 ns. It gave 12.140, 12.358, 12.575, 12.801 and 13.026 MHz, so the steps beside code 11 are 1.73% and 1.81%. Over the first four periods, the count that vco_tune used, code 10 read 0.12% low and code 11 0.19% high. The samplers' kickback at 50 MHz moves single periods of a ring near 12.5 MHz by about 0.2%, and four periods do not average it out. Near 12.5 MHz the ring and the clock drift slowly against each other, so the error does not change sign within the count.

vco_tune now counts the nearest code and its two neighbours over about fifteen periods (1.4 us transients), and takes one more neighbour when the long counts move the nearest code. The search and codes 0 and 31 keep the short count.
