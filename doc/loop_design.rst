Loop design
===========

The coefficients k1, k2 and k0 come from the loop model in
scripts/loop_coefficients.py (doc/loop_coefficients.rst). They are expressed in
22.5 degree steps of phase error: k2 is the phase change a clock for one code of
NRZ minor-DAC imbalance, k0 the phase step of one RZ pulse for one unit of f
imbalance, and k1 the change of the integrator drive a clock for one code of
main-DAC imbalance. In lock the VCO advances four steps a clock, so a relative
frequency change x moves the phase by 4 x steps a clock.

With Kvi the relative VCO frequency change per ampere of differential tune
current (into tune_p less into tune_n), Gsum the transconductance of the summing
stage, Iu the main-DAC unit, Im2 and Im0 the minor-DAC units and T the clock
period:

.. math::

   k_2 = 8 K_{vi} I_{m2}, \qquad k_0 = 4 K_{vi} I_{m0}, \qquad
   k_1 = \frac{8 K_{vi} G_{sum} I_u T}{C_{int}}

Component values
----------------

Kvi was measured at tt and 27 C on the vco cell at code 16 driven through the
summer cell from ideal 10 uA references (a design-time deck, not a bench of the
project): 11.07 MHz at -0.2 V and 14.49 MHz at +0.2 V of differential summer
input, 12.78 MHz at zero. The summer alone gives 23.75 uA/V. Kvi is therefore
0.0289 per uA (1/34.6 uA).

=========================  ==========  ===============================
Quantity                   Value       Coefficient
=========================  ==========  ===============================
Iu (main DAC)              12.5 uA
Im2 (NRZ minor DAC)        3.125 uA    k2 = 0.72 (model 0.80)
Im0 (RZ minor DAC)         2.5 uA      k0 = 0.29 (model 0.30)
Gsum                       23.75 uA/V
Cint per side              4.5 pF      k1 = 0.31 (model 0.30)
Summer tail (drive bound)  20 uA       3.2 k2
=========================  ==========  ===============================

Each coefficient is within 10% of the model's value, inside the 30% over which
the model keeps the phase error inside the detector. The summer's bound of 20 uA
is 6.4 NRZ units, between the 2.4 k2 needed at 0.3 V and the 4 k2 at which the
loop can no longer stop a slip. Both the bound and Im2 are drawn from 2.5 uA
units of the bias cell, so their ratio holds at every corner.
