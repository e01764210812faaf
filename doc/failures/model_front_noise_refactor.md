# model_sndr stopped on a name lost in a refactor

Commit 01f7d13 moved the lone resistor's 4kTR check of front_noise and tune_noise into one function. front_noise still needed the thermal figure for the printed Rin noise, and the name was no longer set there, so every model_sndr run ended with `NameError: name 'thermal' is not defined` and no figure. pytest passed, because no test ran front_noise. A model_sndr run at tt on the refactored code showed it.

The check now returns the thermal figure, and tests/test_model_dac_vco.py runs front_noise on a small raw file with a known answer (it fails on the refactor of 01f7d13). With the fix, model_sndr at tt reads 68.88 and 68.80 dB for samples 1 and 2 with the same parameters as the clean-clone CI run of commit 72a760c.
