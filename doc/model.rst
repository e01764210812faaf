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
threshold b_k, the sixteen thresholds of quant_sweep, nominally k and k + 8
steps. At sample n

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
thresholds_rise_steps      0 to 7           steps     nominal, ideal grid
thresholds_fall_steps      8 to 15          steps     nominal, ideal grid
input_noise_v2_per_hz      3.3e-16          V2/Hz     front_noise, .noise (estimate)
vco_phase_noise_dbc        -120             dBc/Hz    nominal (estimate)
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
it runs four decks of model/decks/ through $SIGNOFF_HEADER and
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
============  =====================================================  ========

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
path is not in the estimate.

The Kv table spans about +-32 uA of differential tune current, 0.31 to 1.68
of 12.5 MHz at tt, and is held at its ends beyond that, as the coefficient
model holds the VCO rate at 0.3 and 1.7.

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

Model against transistors
-------------------------

model/bench_match.py is the command of bench model_match, whose figure
code_error_lsb is judged by row model_agreement at tt, ss and ff. It first
runs the block decks of model_sndr at its corner, which give the model's
parameters and, through the VCO-alone search of vco_kv, the coarse code. It
then runs model/decks/adc_match.sp, the whole converter (the integrator and
nipringadc levels over the listed cells, the VCO extracted) with the coarse
bits held at that code and the input stepped through three DC levels. The
output word is read 17 ns after each rising clock edge, as adc_fixed reads it,
and averaged over a window of 96 clocks at each level. The model then runs
without noise at the mean differential input of each window, 2048 clocks to
settle and 16384 counted. code_error_lsb is the largest absolute difference
of the three pairs of mean codes, one LSB being one output code. Any ngspice
error, an operating point that does not converge, a window that runs past the
data or an output bit between levels ends the bench with exit code 1 and no
figure.

The converter starts from an operating point with the supply and vref at
their values and rst_n and loop_en low. The operating point puts the main
DAC's gate line where it runs, which a supply ramp from zero takes about 2 us
to reach. The latches have no single DC state, but they are clocked from the
first edge while the VCO is still in reset. At ss, gmin and source stepping
fail and ngspice's transient operating point converges. The bench takes a
converged one, and the gate line at time zero must then lie within 2.5 mV of
its mean over the last window.

The schedule is counted in clocks of 20 ns, whose rising edges fall at
1 ns + k T.

=======================  ======  =========
Event                    Clock   Time (us)
=======================  ======  =========
rst_n released                   0.02
loop closed at 0 V       10      0.20
window at 0 V            42      0.841
step to +0.25 V          140     2.80
window at +0.25 V        156     3.121
step to 0 V              254     5.08
step to -0.25 V          270     5.40
window at -0.25 V        286     5.721
end of the transient     384     7.68
=======================  ======  =========

The loop closes at 0 V rather than near full scale, where adc_fixed needs 120
clocks to acquire, and every later step is 0.25 V, so the input passes through
0 V on its way from +0.25 to -0.25 V. In the first runs of the bench at tt and
ff (commit 076d781, 24 clocks after each step, 32 after a close at 0.3 us,
8.26 us in all) the code settled within 8 clocks of a step and within 16 of the
close, so the waits became 16 and 32 clocks and the transient 7.68 us. The
runs below show the same at every corner. The code settles within 16 clocks
of the close and 8 of each step, and the two halves of every window differ by
at most one count of a half (1/48 code).

Runs of ``signoff sim signoff/nipringadc.toml model_match --corner C --out
build/signoff/match2_C`` for C = tt, ss and ff on commit deb1fae, the three
side by side on a machine with a load average near 6.6. The mean codes are
given at -0.25, 0 and +0.25 V, and the input is the mean differential voltage
at the pins in the -0.25 V window (the others are symmetric). One count of a
window is 1/96 code.

===========================  =====================  =====================  =====================
Figure                       tt                     ss                     ff
===========================  =====================  =====================  =====================
VCO code                     16                     15                     25
input at -0.25 V (mV)        -247.53                -247.76                -247.24
transistor mean codes        2.0208, 3.9896,        2.0104, 4.0000,        2.0208, 4.0104,
                             5.9792                 5.9896                 5.9688
model mean codes             2.0159, 3.9996,        2.0110, 3.9996,        2.0198, 3.9996,
                             5.9839                 5.9885                 5.9798
code_error_lsb               0.0101                 0.0011                 0.0110
gate-line shift (mV)         -0.001                 0.002                  0.0005
transient analysis (s)       1343                   1426                   1323
CPU of the bench (s)         1437                   1544                   1427
===========================  =====================  =====================  =====================

The first runs at tt and ff (8.26 us, at a load average near 4) read
code_error_lsb 0.0058 and 0.0110 with 1242 and 1225 s of transient analysis.
The CPU time follows the load of the machine more than the 7% shorter
schedule. Every difference lies within about one count of a window, so the
row measures the agreement no more finely than 0.01 code.

Not built yet
-------------

The following parameters are nominal because their block run is not part of
the bench yet: the main DAC's rise and fall charge errors at each corner and
sample (dac_asymmetry costs about 1.6 CPU-minutes a run), the sixteen sampler thresholds with this
sample's mismatch, the tune lag and the retiming delay at each corner, and the
VCO phase noise, which needs a transient-noise or periodic-noise estimate that
ngspice does not give directly.

Listed test miss
----------------

tests/test_model.py::test_sndr_of_tone_in_white_noise checks one 65536-point
record of a known tone in white noise (seed 7) against theory within 0.5 dB.
It reads 73.41 dB against 73.98 dB, about 2.5 sigma of the single-record
spread, and is kept as an expected failure. The mean over 16 seeds, checked
beside it, lies within 0.1 dB.
