# Decks run outside signoff without its compatibility mode

A design-time run of the ring_phases deck, started by hand with the header and netlist of a model_sndr run, put the VCO at code 11 at 10.97 MHz, where vco_kv of the same run had read 12.44 MHz.

## Cause

signoff runs ngspice with its own start-up file, which sets ngbehavior=hsa among other options, and the run by hand had none. The log of the hand run said "No compatibility mode selected". Which of the options moves the VCO was not isolated.

## Fix

Design-time runs of the model's decks copy signoff's start-up file (build/signoff/*/spice/.spiceinit) into their folder. With it the same deck read 12.43 MHz.
