# Input reaches the VCO during the coarse search

While loop_en is low, the integrator's reset switches close across Cint and the input current Vd / Rin flows through them, so the OTA holds its outputs Vd Rsw / Rin apart. The summer of commit d7c0af4 shorted its two inputs with a transmission gate while loop_en was low. Those inputs are the OTA outputs themselves, driven from a low impedance, so the short changed nothing and the pair passed the input to the tune nodes. The search then ran on a VCO shifted by the input, and adc_cal ended at other codes than vco_cal (18 against 14 at tt, 31 against 14 at ss -20 C in the whole run of commit a7fd5b6).

The bench search_leak (bias, integrator, summer, the NRZ minor DAC held at 11110000 and the VCO's tune inputs as the load, loop_en low) reads the change of the differential tune current between zero input and +-0.5 V at the pins, as a share of 12.5 MHz through Kvi = 0.0244 per uA. On the summer of commit d7c0af4 (`signoff sim signoff/nipringadc.toml search_leak --corner tt --at temp=27`, and `--corner ss --at temp=-20`) it gave:

| Corner | OTA outputs apart at 0.5 V | Tune current change | leak_pct |
|---|---|---|---|
| tt, 27 C | 0.162 V | 4.47 uA | 10.9% |
| ss, -20 C | 0.386 V | 16.3 uA | 39.9% |

## Fix

The pair's gates now take the integrator outputs through a divider and a transmission gate each. While loop_en is low the gates open from the dividers and an nfet holds each gate at vss, so the tune nodes carry the tails' current alone and no input-dependent current. The gates are held at vss rather than at vref: with 0.9 V on the gates the pair's sources rise to 1.61 V at ss -20 C and the tails leave saturation during the search, while at vss the tails see the same current as in lock at zero input. vco_cal now holds the real summer in this state instead of two tails.

search_leak on commit d05999b reads at most 0.0018% over the nine corner points (ss 100 C, switch leakage); the other eight are below 1e-6%.
