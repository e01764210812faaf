Behavioural model
=================

The behavioural model carries the long records that transistor-level runs
cannot: 65536 clocks of a coherent tone for the SNDR row. It is a Python
package (model/) whose inner loop is compiled with numba. It follows the loop
of the Loop design document clock by clock, with the blocks replaced by their
measured characteristics, and its parameters come from short block
simulations at the corner and mismatch sample of each run.

Loop equations
--------------

Time is in seconds and the VCO phase theta is in 22.5 degree steps, 16 a
cycle. Within each clock every DAC input is constant between events, so the
clock is cut at the DAC edges and each piece is divided into substeps, 16 a
clock in all.

First integrator. The OTA has a single pole, with DC gain A0 and unity-gain
frequency GBW, so wp = 2 pi GBW / A0. In the differential half circuit, with g
the virtual ground, y the OTA output (the differential output is vo = -2 y) and
Cvg the capacitance of the virtual ground:

.. math::

   (C_{int} + C_{vg}) \frac{dg}{dt} = \frac{V_d}{2 R_{in}} - \frac{g}{R_{in}}
     - \sum_k (d_k - \tfrac12) I_{u,k} + C_{int} \frac{dy}{dt}, \qquad
   \frac{dy}{dt} = \omega_p (-A_0 g - y)

This linear system is stepped exactly over each substep with its input held
(matrix exponential), so the integrator leaks through the finite gain and has
its pole at GBW. With A0 and GBW infinite it becomes dy/dt = -i / Cint. The
output vo is held within plus and minus the OTA swing (ota_swing_v).

Main DAC. Unit k carries its own current Iu,k, steered by bit d_k. When d_k
changes at the DAC edge, the unit's rise or fall charge error (the extra
differential charge pulled, in coulombs) is added to the virtual ground at
that instant. The main and NRZ DACs switch dac_delay T after the sample.

Summer and tune nodes. The summer gives is = Gsum vo, bounded at +-Ib (its
tail current). The differential tune current is

.. math::

   i_t = i_s - I_{m2} \sum_k (2 d_k - 1) - r(t)\, I_{m0} \sum_k (2 f_k - 1)

where r(t) is 1 from rz_start to rz_end of the clock (the low half) and 0
otherwise. The VCO follows a first-order lag, tau di/dt = it - i, solved
exactly for an input that is linear over the substep.

VCO. The frequency is the Kv table F(i), interpolated linearly and held at its
end points, and dtheta/dt = 16 F(i). The phase is integrated with Simpson's
rule on the lagged current over each substep.

Quantizer. Sampler k (0 to 7) has a rising threshold a_k and a falling
threshold b_k, the sixteen thresholds that quant_sweep measures, nominally k
and k + 8 steps. At sample n

.. math::

   q_k = [(\theta - a_k) \;\mathrm{mod}\; 16 < (b_k - a_k) \;\mathrm{mod}\; 16], \qquad
   x_k = q_k \oplus [(4 (n - j_k) + 2) \;\mathrm{mod}\; 16 < 8]

with j = (0, 1, 1, 1, 1, 2, 2, 2), the reference of each bit (ra, rb or ran of
the Johnson counter) in clocks of delay. The code is the sum of x_k, and
f_k = q_k(n) XOR q_k(n - 1), so F is the number of thresholds passed in the
clock. With these references the code is triangle(floor(e + 0.5) + 4) of the
phase error e = theta - 4 n - 4.5, as in the coefficient model. The model
counts a slip when e leaves the half cycle around its lock point, and reports
the peak distance of e from the nearest lock point.

Noise. Input-referred thermal noise is a white sequence of variance
Sv fs / 2 added to the input, held over the clock. VCO phase noise is white
FM, a random walk of variance L(df) df^2 T cycles squared a clock, added to
theta before each sample. Both are drawn from the run's seed with numpy's
default generator, so a run is deterministic for its seed.

The input is held over each clock, as in the coefficient model. With an ideal
OTA, a linear Kv held at 0.3 and 1.7 of 12.5 MHz, no lag and equal units, the
model gives the codes of scripts/loop_coefficients.py exactly for the same k1,
k2 and k0 (tests/test_model.py).

Parameters
----------

The parameters are one dict, read from JSON by model.parameters.load and
checked by validate: every field must be present, be a number of the right
kind and lie in its range, or a ParameterError is raised. The nominal set
(model.parameters.NOMINAL) runs the model alone (python3 -m model). The last
column says where the bench model_sndr takes each value.

=========================  ===============  ========  =========================================
Parameter                  Nominal          Unit      Source in model_sndr
=========================  ===============  ========  =========================================
fs_hz                      50e6             Hz        specification
rin_ohm                    5000             ohm       dac_units, op of one input resistor
cint_f                     4.5e-12          F         dac_units, .ac of the nine MIM units
cvg_f                      0.25e-12         F         nominal, wire and DAC estimate
ota_gain_db                66               dB        front_noise, .ac forward gain at 1 Hz
ota_gbw_hz                 100e6            Hz        front_noise, .ac forward gain crossing
ota_swing_v                1.5              V         nominal, differential
gsum_a_per_v               27.8e-6          A/V       summer_minor, op at +-50 mV
summer_bound_a             34.6e-6          A         summer_minor, op at full input
iu_a                       8 x 12.5e-6      A         dac_units, transient, this sample's units
dac_rise_charge_c          8 values         C         nominal, dac_asymmetry at tt
dac_fall_charge_c          8 values         C         nominal, dac_asymmetry at tt
dac_delay                  0.52             T         nominal, measured retiming delay at tt
im2_a                      4.375e-6         A         summer_minor, op of the NRZ minor DAC
im0_a                      5e-6             A         summer_minor, op of the RZ minor DAC
rz_start, rz_end           0.5, 1.0         T         clock duty
kv_current_a               15 points        A         vco_kv, seven tune levels
kv_frequency_hz            15 points        Hz        vco_kv, seven tune levels
tune_lag_s                 4e-9             s         nominal, pbias and nbias step responses
thresholds_rise_steps      0 to 7           steps     samplers and ring_phases
thresholds_fall_steps      8 to 15          steps     samplers and ring_phases
input_noise_v2_per_hz      3.3e-16          V2/Hz     front_noise, .noise (estimate)
vco_phase_noise_dbc        -120             dBc/Hz    tune_noise, .noise (estimate)
vco_phase_noise_offset_hz  1e6              Hz        offset of the phase-noise figure
substeps                   16                         model setting
=========================  ===============  ========  =========================================

The nominal charge errors come from one dac_asymmetry run at tt and 27 C
without mismatch, taken about the units' mean edge (0.524 T after the sample),
so only the asymmetric part of each unit is left: 1.2e-17 to 3.5e-17 C a
transition against the 2.5e-13 C a unit delivers in a clock.

The nominal Kv table is a straight line at Kvi = 0.0202 per uA, held at 0.3
and 1.7 of 12.5 MHz. Im0 follows the netlist (the bias cell's ib_m0 of eight
2.5 uA units, divided by four in dac_minor), which summer_minor measures in
every run; the figures below were run when ib_m0 was five units (3.10 uA at
tt).

Block simulations of model_sndr
-------------------------------

model/bench_sndr.py is the command of bench model_sndr. At its corner and seed
it runs seven decks of model/decks/ through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, builds the parameters, writes them to model_parameters.json
in its run folder, and runs the model. Any ngspice error, missing figure or
implausible value ends the bench with exit code 1 and no figure.

============  =====================================================  ========
Deck          What it runs                                           CPU (tt)
============  =====================================================  ========
dac_units     bias and main DAC, one more unit switched each clock   31 s
              (220 ns transient), one Rin (op), Cint (.ac)
summer_minor  bias, summer, both minor DACs and the extracted VCO's   8 s
              tune inputs, five operating points
front_noise   bias, integrator, main DAC, summer: OTA forward gain   9 s
              (.ac), input-referred .noise over 1 kHz to 500 kHz,
              and one res_high_po alone in .noise
vco_kv        extracted VCO alone: five-bit search for 12.5 MHz,     35 s
              then seven tune levels of 350 to 800 ns
samplers      eight samplers, each behind the quantizer's resistor   9 s
              pair, 16 levels from -140 to 140 mV, each after a
              forced decision (32 clocks, 640 ns)
ring_phases   extracted VCO at vco_kv's code with the quantizer's    5 s
              edge capacitors and resistor pairs (250 ns)
tune_noise    bias, summer, both minor DACs and the VCO at vco_kv's  6 s
              code, ring held: .noise of the tune current over
              1 kHz to 1 MHz, and one res_high_po alone in .noise
============  =====================================================  ========

The CPU of samplers, ring_phases and tune_noise is that of each deck run again
alone from the folder of tt sample 1 on commit 0b9b031.

The main DAC's latches have no static state that an operating point can
find (one stage of each unit floats while the clock is held), so the unit
currents come from a short transient, and the .noise run holds the clock
low, where all eight units steer to one side and a DC servo balances the
integrator. The bench then drops the noise of the DAC's logic devices, which
sit half on in that state, and of what all units share (the bias cell and the
DAC references), which cancels while four units steer each way. The dropped
part is printed in a note: at tt it would raise the estimate from 31 to 89
nV/rtHz. The res_high_po resistor alone must give 4kTR within 20% in .noise,
or the bench fails. The noise of the summer, the samplers and the VCO's tune
path is not in this estimate, and that of the summer and the tune path enters
as VCO phase noise instead.

The Kv table spans about +-32 uA of differential tune current, 0.31 to 1.68
of 12.5 MHz at tt, and is held at its ends beyond that, as the coefficient
model holds the VCO rate at 0.3 and 1.7.

Sampler thresholds
~~~~~~~~~~~~~~~~~~

The thresholds come from two runs, and the bench combines them. In samplers
each sampler is fed through its own copy of the quantizer's 44.6 and 56.8 kOhm
pair from a differential source about 0.9 V, clocked through a copy of the
sampler clock buffer. Within a few tens of millivolts of its threshold a
sampler's decision depends on its last decision and on how far its last input
was, through the kickback into its sources (failure note "Sampler decisions
that depend on their history"). In lock the phase advances about four steps a
clock, so near a rising threshold the last decision of that sampler was a
clear low and near a falling one a clear high. Every test clock therefore
follows a clock that forces the opposite decision with 400 mV: clocks 4j and
4j + 2 force low and high, and clocks 4j + 1 and 4j + 3 test -140 + 40 j mV
(j from 0 to 7). The series after low decisions gives the rising level of
each sampler and the series after high decisions its falling level. Even so a
sampler can decide astray near its threshold (ff sample 2 read 0000010111
after high decisions in a run of ten levels), so each level is the boundary between two test levels
that the fewest decisions of its series disagree with, within 20 mV, and the
mean of the boundaries where several tie. The bench prints the largest count
of strays (sampler_strays). A sampler that misses a forced decision, decides
the lowest or highest test level wrong, or leaves more than two decisions of
a series astray ends the bench.

In ring_phases the extracted VCO runs at vco_kv's code with no differential
tune, loaded by the quantizer's edge capacitors and resistor pairs. The bench
copies these 40 elements from the quantizer in the netlist, so the network
follows the schematic, and gives each sampler gate 3 fF. The clocked devices
of the quantizer are left out, because they made the run about five times
longer. The phase is that of ring node a0, linear between its rising crossings
of half the supply, over the two whole cycles between its last three
crossings. Threshold a_k is
where the input difference of sampler k rises through its rising level, and
b_k where it falls through its falling level. As in quant_sweep, the
thresholds are taken relative to a_0, and their common shift is removed,
because it only moves the lock point. Any threshold more than two steps off
its grid, a ring whose two periods differ by more than 1%, or a sampler input
that does not cross each level once a cycle ends the bench.

The result carries the mismatch of the VCO's output drivers, the edge
capacitors, the resistor pairs and the samplers. It leaves out the sampler's
kickback into the 25 kOhm sources and its aperture, and the VCO of ring_phases
is another mismatch draw than that of vco_kv, because every deck draws its own.

At tt without mismatch the thresholds agree with quant_sweep to within its
phase grid of 2.8 degrees (3.5 degrees at the widest gap). The table compares
``signoff sim signoff/nipringadc.toml model_sndr --corner tt --samples 0`` on
commit e836607 with ``signoff sim signoff/nipringadc.toml quant_sweep --corner
tt`` on the quantizer and VCO of commit 474f5c0, which e836607 leaves
unchanged. Errors are taken from the 22.5 degree grid after the common shift
is removed.

=======================================  ===========  ==========
Figure (degrees)                         quant_sweep  model_sndr
=======================================  ===========  ==========
threshold_error_deg, largest error       2.13         2.86
rms error of the sixteen                 1.37         1.18
folded_error_deg                         0.63         0.78
mean interpolated against mean direct    -0.40        -0.58
largest difference of one threshold                   1.50
rms difference                                        0.73
=======================================  ===========  ==========

VCO phase noise
~~~~~~~~~~~~~~~

tune_noise holds the summer's inputs at the common mode (the OTA's noise is in
front_noise), sets both minor DACs to 11110000 with the RZ pulse on, and holds
the ring by its enable at vco_kv's code. A test current into tune_n makes the
input-referred noise of .noise a differential tune current, the quantity of
the Kv table. The output is v(nbias) - v(pbias), because the ring's sources
follow pbias and its sinks nbias, and both move the frequency one way. Tune
current enters behind the first integrator, so the loop shapes its noise like
input noise times f. The white-FM level that gives the same in-band error is
therefore the band mean over 1 kHz to 500 kHz weighted by f squared, and that
mean times the slope of the Kv table at zero current squared is the frequency
noise Sf of the tune path. In tt sample 1 on commit 0b9b031 the current noise
falls from 159 pA/rtHz at 1 kHz to 18 pA/rtHz at 500 kHz, and its weighted
mean is 19.4 pA/rtHz. The VCO's own bias devices give 77% of it, the summer
14% and the minor DACs 9%, and the nbias diode is the largest single device.

The ring's own starved devices cannot be reached by .noise in a running ring.
Each of the 16 is an eighth of its bias diode at the diode's current density
and sets one of the 16 half-delays, so together they move the frequency about
as much as the two diodes do, and their share is counted once more. The
phase noise is then white FM, L(df) = Sf / (2 df^2), given at 1 MHz. It stays
an estimate: the noise is that of one held operating point, the switching of
the minor DACs is not in it, and ngspice has no periodic noise analysis.

The kit's res_high_po must make noise in .noise where resistors set currents.
A lone resistor of the VCO's reference size (w 0.35, l 92) must give 4kTR
within 20%, and the poly resistors of the summer and the VCO must show a
contribution above zero in the tune-path analysis, or the bench fails.

SNDR measurement
----------------

model.measure runs 512 clocks of settling and then a record of a tone at
-6 dBFS in an odd bin near 100 kHz (bin 131 of 65536 clocks, 99.94 kHz, in
model_sndr) (0.25 V, where full scale is 0.5 V and the mean
code is 4 + 8 Vd). The record is Hann-windowed. The tone takes its bin and
one on each side, the second and third harmonics likewise. The noise is the
mean power of the remaining in-band bins (2 to 655) times the 655.36 bins of
500 kHz, which fills the bins of DC, the tone and its harmonics at the same
density. sndr_db is taken with both noises on, sqnr_db, hd2_db and hd3_db on
a second run with both off. For white noise the estimate has no bias, and one
record of 65536 points spreads by 0.23 dB. The loop's own spread is larger:
with the nominal parameters the SNDR of one record has a standard deviation
of 0.89 dB over ten noise seeds at 8192 clocks and 0.56 dB over six at
65536, and the SQNR of 8192 clocks moves by 1 dB with the starting phase.

Figures
-------

Runs of ``signoff sim signoff/nipringadc.toml model_sndr --corner C --samples 2``
for each corner C on commit 3e39470, one corner at a time, with the extracted
VCO and the other blocks as schematics. Each cell gives samples 1 and 2 (seeds
1 and 2, which also seed the noise). The CPU time counts ngspice and the
model together, with two runs side by side.

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
sndr_db                     70.43, 68.02    69.24, 67.47    70.05, 68.35
sqnr_db (noise off)         71.26, 68.73    69.98, 67.20    71.09, 68.77
hd2_db                      -104.5, -73.4   -87.7, -74.2    -83.9, -73.1
hd3_db                      -85.4, -82.1    -90.7, -79.6    -84.3, -84.5
peak phase error (steps)    2.82, 2.78      2.69, 2.65      2.95, 2.85
slips                       0, 0            0, 0            0, 0
k1                          0.261, 0.250    0.215, 0.205    0.305, 0.292
k2                          0.744, 0.706    0.724, 0.685    0.733, 0.698
k0                          0.266, 0.246    0.259, 0.238    0.260, 0.245
Kvi (per uA)                0.0213, 0.0202  0.0229, 0.0217  0.0188, 0.0179
VCO code                    14, 17          14, 18          24, 26
unit spread (%)             0.21, 0.22      0.14, 0.19      0.36, 0.30
drive bound (k2)            3.97, 3.92      3.89, 3.84      3.96, 3.93
OTA gain (dB)               66.3, 66.3      65.6, 65.5      66.1, 66.1
OTA GBW (MHz)               106, 109        105, 109        107, 109
input noise (nV/rtHz)       31.3, 31.2      30.6, 30.5      32.6, 32.5
CPU per run (s)             85, 111         115, 112        96, 89
==========================  ==============  ==============  ==============

Measured in these runs: the unit currents, Rin, Cint, Gsum, the drive bound,
Im2, Im0, the OTA gain and bandwidth, the input noise (an estimate) and the
Kv table. Nominal: cvg_f, ota_swing_v, the DAC charge errors, dac_delay,
tune_lag_s, the sampler thresholds and the VCO phase noise (an estimate).

Sample 2 reads HD2 near -73 dBc at every corner, and it is the main DAC's
mismatch that sets it. With the parameters of the tt run of sample 2 and the
eight units set to their mean, HD2 falls to -88 dBc and the SNDR rises from
68.0 to 70.0 dB, while a straight-line Kv or zero charge errors leave it
within 1 dB. The units of that sample lie within 0.22% of each other, inside
the dac_sigma row, so the ten samples of row sndr can be expected to reach
lower than these two.

Figures with measured thresholds and phase noise
------------------------------------------------

Runs of ``signoff sim -j 2 signoff/nipringadc.toml model_sndr --corner C --samples 2``
for each corner C on commit 0b9b031, one corner at a time, with the extracted
VCO and the other blocks as schematics. The nominal rows repeat the same
command on commit 474f5c0, where the thresholds sat on the ideal grid and the
phase noise was -120 dBc/Hz. Each cell gives samples 1 and 2.

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
sndr_db                     69.76, 67.69    68.49, 66.67    68.72, 67.86
sndr_db, nominal            70.49, 68.13    69.12, 67.31    69.53, 67.94
sqnr_db (noise off)         70.69, 68.98    69.42, 67.92    69.74, 69.13
hd2_db                      -89.2, -73.6    -101.5, -73.5   -79.7, -73.4
hd3_db                      -84.8, -85.6    -81.3, -84.1    -80.7, -86.2
threshold_error_deg         7.21, 4.79      9.54, 4.50      5.62, 4.25
folded_error_deg            1.54, 0.92      1.97, 0.83      1.69, 1.29
sampler_offset_mv           20, 40          40, 40          20, 40
sampler_strays              0, 0            0, 0            0, 0
offset_shift_deg            1.26, 0.85      0.89, 1.37      1.27, 1.25
vco_phase_noise_dbc         -108.3, -107.8  -107.9, -107.5  -108.3, -108.0
tune_phase_noise_dbc        -109.1, -108.7  -108.9, -108.6  -109.0, -108.7
ring_phase_noise_dbc        -115.9, -115.5  -114.9, -114.3  -116.8, -116.6
VCO code                    11, 14          11, 14          20, 23
CPU per run (s)             137, 136        144, 140        127, 129
CPU per run, nominal (s)    129, 122        112, 118        96, 105
==========================  ==============  ==============  ==============

The phase noise sets most of the change. With the parameters of tt and ss
sample 2 run again in the model (model.measure, seed 2) and the phase noise
set back to -120 dBc/Hz, the SNDR rises by 0.8 and 1.0 dB, while the ideal
threshold grid in place of the measured one raises it by 0.2 and 0.3 dB. ss
sample 2 reads 66.67 dB against the 66 dB of row sndr.

The ten samples of row sndr were run at ss and ff on commit b75be2e
(``signoff sim -j 2 signoff/nipringadc.toml model_sndr --corner C --samples
10``). sndr_db reads 66.67 to 68.49 dB at ss (lowest in sample 2) and 66.82 to
69.69 dB at ff (lowest in sample 9), every run with a value. Over those 20
runs threshold_error_deg reads 4.1 to 10.2 degrees, sampler_offset_mv 20 to
40 mV, sampler_strays at most 1 and vco_phase_noise_dbc -108.3 to
-107.2 dBc/Hz. tt was not run with ten samples.

Not built yet
-------------

The following parameters are nominal because their block run is not part of
the bench yet: the main DAC's rise and fall charge errors at each corner and
sample (dac_asymmetry costs about 1.6 CPU-minutes a run), and the tune lag and
the retiming delay at each corner. The noise of the samplers is not in the
model.

Listed test miss
----------------

tests/test_model.py::test_sndr_of_tone_in_white_noise checks one 65536-point
record of a known tone in white noise (seed 7) against theory within 0.5 dB.
It reads 73.41 dB against 73.98 dB, about 2.5 sigma of the single-record
spread, and is kept as an expected failure. The mean over 16 seeds, checked
beside it, lies within 0.1 dB.
