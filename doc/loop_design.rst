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
summer cell from ideal 10 uA references, in design-time decks that are not
benches of the project. On an early version of the VCO (tune-copy ratio 0.35)
the frequency was 11.07 MHz at -0.2 V and 14.49 MHz at +0.2 V of differential
summer input, which gives Kvi = 0.0289 per uA, and the components below were
chosen for it. The VCO as committed has a tune-copy ratio of 0.22: 11.16 MHz at
-0.2 V, 12.38 MHz at zero and 13.59 MHz at +0.2 V, so Kvi = 0.0205 per uA. The
summer alone gives 23.75 uA/V.

=========================  ==========  ===================  ===================
Quantity                   Value       With Kvi 0.0289/uA   With Kvi 0.0205/uA
=========================  ==========  ===================  ===================
Iu (main DAC)              12.5 uA
Im2 (NRZ minor DAC)        3.125 uA    k2 = 0.72            k2 = 0.51
Im0 (RZ minor DAC)         2.5 uA      k0 = 0.29            k0 = 0.21
Gsum                       23.75 uA/V
Cint per side              4.5 pF      k1 = 0.31            k1 = 0.22
Summer tail (drive bound)  20 uA       3.2 k2               3.2 k2
=========================  ==========  ===================  ===================

With the committed VCO the three coefficients sit 28 to 36% below the model's
values (0.30, 0.80, 0.30), at or past the edge of the 30% over which the model
keeps the phase error inside the detector. The loop model at the committed
values (k1 0.22, k2 0.51, k0 0.21) gives 73.2 dB SQNR nominal and 66.1 dB at the
worst of its 27 coefficient combinations, a peak phase error of 3.42 steps at
DC, and no start that fails to lock with the drive bound at 3.2 k2. With all
three scaled by a further 0.8, one DC case no longer settles within 1024
clocks. Raising Im2 to 5 uA, Im0 to 3.75 uA
and the summer tail to 32 uA, and cutting Cint to 3 pF, puts them back. That
retune is not made yet. The summer's bound stays at 3.2 k2 either way, because
both the bound and Im2 are drawn from 2.5 uA units of the bias cell and scale
together.
