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

Kvi is measured by vco_tune at the code nearest 12.5 MHz, from the two tune
levels either side of zero differential current. The first VCO was measured on
the vco cell driven through the summer in design-time decks that are not
benches of the project: 0.0289 per uA with a tune-copy ratio of 0.35, for which
the components were first chosen, and 0.0205 per uA with the ratio of 0.22 that
was committed, which left k1, k2 and k0 28 to 36% under the model's values.

The VCO was then redesigned (doc/failures/vco_corner_spread.md). Its tune
currents now reach the master through one 1:1 mirror, with no share taken off,
and in the whole signoff run of commit a7fd5b6 vco_tune reads Kvi = 0.0227 per
uA at tt and 27 C, and 0.0199 to 0.0244 per uA over the nine points. The loop was
retuned to it: the minor-DAC units come from seven and five 2.5 uA bias units
instead of five and four. Gsum and the drive bound are read by summer_dc, a DC
sweep of the summer cell into the VCO's tune inputs with the NRZ minor DAC
attached (32.2 uA/V and 3.89 k2 at tt and 27 C).

=========================  ==========  ===================
Quantity                   Value       With Kvi 0.0227/uA
=========================  ==========  ===================
Iu (main DAC)              12.5 uA
Im2 (NRZ minor DAC)        4.375 uA    k2 = 0.79
Im0 (RZ minor DAC)         5 uA        k0 = 0.45
Gsum                       32.2 uA/V
Cint per side              4.5 pF      k1 = 0.32
Summer tails (bound)       37 uA       3.89 k2
=========================  ==========  ===================

The model's values are 0.30, 0.80 and 0.30. The drive bound is 4.0 k2 because
the input range ends where the bound does (doc/failures/top_dc_range.md), and
the loop model recovers from a slip only with the bound between 3.75 and 4.2
k2. It stays a ratio because both the tails and Im2 come from 2.5 uA units of
the bias cell. The summer's two tails of 18.5 uA feed a sense follower of 2.5
uA each and a shunt that carries the rest, so the drive stops at two tails less
one sense current (doc/failures/summer_compression.md). summer_dc reads 3.84
to 3.92 k2 and Gsum 27.5 to 37.9 uA/V over the nine corner points
(`signoff sim signoff/nipringadc.toml summer_dc` on the summer of this table).
Over the corners the coefficients move with the VCO speed and with the
resistor and MIM corners; doc/loop_coefficients.rst gives the model's
worst SQNR and phase error over that box.

On the drawn VCO, vco_tune reads Kvi = 0.0202 per uA at tt and 27 C and 0.018
to 0.0216 per uA over the nine points (extracted netlist of commit 6497887,
doc/vco_layout.rst), about 11% under the value in the table, so k2 and k0
sit about 11% under it too, inside the 30% box of the coefficient search. Gsum
is set for the drawn VCO: with it k1 is 0.29 at tt and 27 C, and model_sndr
reads 0.21 to 0.24 at ss and 0.34 to 0.37 at ff over its ten mismatch samples
(`signoff sim signoff/nipringadc.toml model_sndr --corner C --samples 10`).

The RZ unit was later raised from 3.125 to 5 uA (eight bias units), so k0 is
0.40 at the drawn VCO's Kvi of 0.0202 per uA. The VCO answers a tune step with
an effective delay of about 4 ns, and without the stronger RZ pulse a loop that
slips at the drive bound does not recover (doc/failures/top_cal_close_slip.md,
scripts/slip_recovery.py). The model's worst SQNR over the 27 coefficient
combinations stays between 68.6 and 68.9 dB for k0 from 0.25 to 0.40.
