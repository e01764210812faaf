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

Summer and tune nodes. The summer gives is = S(vo), the large-signal
transfer that summer_minor measures with a slow ramp of the integrator outputs
over +-2 (VDD - 1 V) differential (+-1.6 V at 1.8 V). S is interpolated
linearly and held at its end points beyond that range. It bends towards the
drive bound Ib near its ends, and Gsum is its slope at zero. The summer is
static in the model, while the transistor summer takes 6.6 to 7.5 ns to half
a small step (doc/failures/summer_compression.md). The differential tune
current is

.. math::

   i_t = i_s - I_{m2} \sum_k (2 d_k - 1) - r(t)\, I_{m0} \sum_k (2 f_k - 1)

where r(t) is 1 from rz_start to rz_end of the clock (the low half) and 0
otherwise. The VCO follows a first-order lag, tau di/dt = it - i, solved
exactly for an input that is linear over the substep.

VCO. The frequency is the Kv table F(i), interpolated linearly and held at its
end points, and dtheta/dt = 16 F(i). The phase is integrated with Simpson's
rule on the lagged current over each substep.
The transistor VCO answers a step of its tune current with a phase that also
depends on where in the ring's cycle the step falls, most of it once a 45
degree edge interval (failure note "Band-edge noise of the transistor
converter with a tone"). The model takes that part: the tune part of the
frequency is scaled by the ring's phase,

    dtheta/dt = 16 (F(0) + (F(i) - F(0)) (1 + a cos(pi (theta - phi)))),

with a (vco_isf) and phi (vco_isf_phase_steps, in steps on the samplers'
grid) from the deck vco_isf. A step of df at phase theta_k then moves the
phase for good by 16 a df cos(pi (theta_k - phi) + pi/2 + atan(w tau)) /
(w sqrt(1 + (w tau)^2)) steps, w = 16 pi F(0) and tau the tune lag, which is
how the deck's fit is turned into a and phi. With mismatch the stages differ
and the answer also repeats once a cycle and at the other harmonics of the
ring's frequency; the fit takes them out, and the model leaves them out.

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
OTA, a straight summer, a linear Kv held at 0.3 and 1.7 of 12.5 MHz, no lag
and equal units, the model gives the codes of scripts/loop_coefficients.py
exactly for the same k1, k2 and k0 (tests/test_model.py).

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
summer_input_v             17 points        V         summer_minor, 81 points of the ramp
summer_current_a           17 points        A         summer_minor, 81 points of the ramp
iu_a                       8 x 12.5e-6      A         dac_units, transient, this sample's units
dac_rise_charge_c          8 values         C         dac_units, transient, this sample's units
dac_fall_charge_c          8 values         C         dac_units, transient, this sample's units
dac_delay                  0.52             T         dac_units, transient, mean edge
im2_a                      4.375e-6         A         summer_minor, op of the NRZ minor DAC
im0_a                      5e-6             A         summer_minor, op of the RZ minor DAC
rz_start, rz_end           0.5, 1.0         T         clock duty
kv_current_a               15 points        A         vco_kv, seven tune levels
kv_frequency_hz            15 points        Hz        vco_kv, seven tune levels
tune_lag_s                 4e-9             s         vco_kv, two tune steps
vco_isf                    0.494                      vco_isf, 81 steps of one NRZ code
vco_isf_phase_steps        1.058            steps     vco_isf, 81 steps of one NRZ code
thresholds_rise_steps      0 to 7           steps     samplers and ring_phases
thresholds_fall_steps      8 to 15          steps     samplers and ring_phases
input_noise_v2_per_hz      3.3e-16          V2/Hz     front_noise, .noise (estimate)
vco_phase_noise_dbc        -120             dBc/Hz    tune_noise, .noise (estimate)
vco_phase_noise_offset_hz  1e6              Hz        offset of the phase-noise figure
substeps                   16                         model setting
=========================  ===============  ========  =========================================

The nominal charge errors come from one dac_asymmetry run at tt and 27 C
without mismatch, taken about the units' mean edge (0.521 T after the middle
of the clock's rising edge), so only the asymmetric part of each unit is left:
1.2e-17 to 3.5e-17 C a transition against the 2.5e-13 C a unit delivers in a
clock. model_sndr replaces them, the delay and the lag with the figures of its
own block runs.

The nominal Kv table is a straight line at Kvi = 0.0202 per uA, held at 0.3
and 1.7 of 12.5 MHz. Im0 follows the netlist (the bias cell's ib_m0 of eight
2.5 uA units, divided by four in dac_minor), which summer_minor measures in
every run; the figures below were run when ib_m0 was five units (3.10 uA at
tt).

Block simulations of model_sndr
-------------------------------

model/bench_sndr.py is the command of bench model_sndr. At its corner and seed
it runs eight decks of model/decks/ through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, builds the parameters, writes them to model_parameters.json
in its run folder, and runs the model. Any ngspice error, missing figure or
implausible value ends the bench with exit code 1 and no figure.

============  =====================================================  ========
Deck          What it runs                                           CPU (tt)
============  =====================================================  ========
dac_units     bias and main DAC, the units switched up one a clock    22 s
              and back down (386 ns transient), one Rin (op), Cint
              (.ac)
summer_minor  bias, summer, both minor DACs and the extracted VCO's   7 s
              tune inputs, five operating points, and the summer's
              input ramped over the OTA's swing (20 us transient)
front_noise   bias, integrator, main DAC, summer: OTA forward gain   13 s
              (.ac), input-referred .noise over 1 kHz to 500 kHz,
              and one res_high_po alone in .noise
vco_kv        extracted VCO alone: five-bit search for 12.5 MHz      15 s
              (230 ns transients), then seven tune levels of 110 to
              380 ns in one 1410 ns transient
samplers      eight samplers, each behind the quantizer's resistor   9 s
              pair, 16 levels from -140 to 140 mV, each after a
              forced decision (32 clocks, 640 ns)
ring_phases   extracted VCO at vco_kv's code with the quantizer's    5 s
              edge capacitors and resistor pairs (250 ns)
vco_isf       the same, with one NRZ unit steered between the tune   57 s
              nodes at 81 steps 103 to 183 ns apart (11.6 us)
tune_noise    bias, summer, both minor DACs and the VCO at vco_kv's  6 s
              code, ring held: .noise of the tune current over
              1 kHz to 1 MHz, and one res_high_po alone in .noise
model         65536 clocks, with and without noise                   3 s
============  =====================================================  ========

The CPU column was taken at tt sample 1 of commit d6210d9 for dac_units,
summer_minor, front_noise, vco_kv and the model, and of commit 0b9b031 for
samplers, ring_phases and tune_noise, each deck run again alone from that
run's folder while other simulations used five to six of the eight cores. The
decks of commit 474f5c0 took 28 s (dac_units) and 57 s (vco_kv) on the same
netlist and machine. summer_minor was timed again alone in the same way after
its ramp was added. Without the ramp it took 3 s. vco_isf was timed at tt
sample 1 of commit a20d32b with the 0.25 ns step it has now, run again alone
from that run's folder while other simulations used all eight cores; with a
0.1 ns step it took 136 s and gave a and phi within 0.5% of the 0.25 ns
figures, and with 0.5 ns a read 6% low.

The main DAC's latches have no static state that an operating point can
find (one stage of each unit floats while the clock is held), so the unit
currents come from a short transient (Main DAC below), and the .noise run
holds the clock low, where all eight units steer to one side and a DC servo balances the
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

The summer's table holds the differential output current i(vsum_p) -
i(vsum_n) at 81 evenly spaced differential inputs between the two full-input
operating points, taken from a 20 us ramp of both inputs in opposite senses
about 0.9 V (tran 20n), which is quasi-static for this cell. A .dc sweep is
not used, because under signoff each of its points starts gmin stepping and
the sweep takes minutes at 100 C. The ramp must rise at every point and reach
both ends within 1 mV, its slope over +-50 mV must lie within 1% of Gsum, and
its currents at the ends within 1% of Ib of those at the operating points, or
the bench fails. At tt the transfer stays within 0.16% of the straight line
to 0.7 V. The nominal table is the straight line Gsum vo
clipped at +-Ib, with points on the two clip corners.

bench_sndr prints summer_hd3_db, the third harmonic of the table's current in
dB against its fundamental for a sine of 16 Im2 Vt / Gsum at the table's
input, where Vt is the test tone's amplitude (0.25 V at -6 dBFS). In band the
summer's current cancels that of the NRZ minor DAC, 16 Im2 a volt of input,
so this sine is the integrator output that carries the tone, about 0.54 V at
tt.

Main DAC
~~~~~~~~

dac_units drives the DAC as dac_asymmetry does (clock edges of 100 ps, x
through 1 kOhm, 3 ns after the rising edge, virtual grounds held at 0.9 V
through 1 Ohm, 10 fF on each output bit), so that both decks see the same
transitions. All units start low. Unit k rises at the DAC edge of clock 2 + k,
clock 10 switches nothing, and unit k falls at clock 18 - k, so every unit
rises and falls between the same two codes. Each clock's window is one period
centred on its DAC edge, taken first at 0.52 T after the middle of the
clock's rising edge. The pull is i(vholdn) - i(vholdp).

=============================  ==============================================
Figure                         How it is taken
=============================  ==============================================
quiet levels                   pull averaged over the windows of clock 1 (all
                               units low) and clock 10 (all high)
plateau steps                  pull averaged from 5 to 9.5 ns after each DAC
                               edge, the steps of each half scaled to meet
                               the two quiet levels (the scale stays within
                               1e-3 of one, or the bench fails)
iu_a                           a quarter of the unit's rising and falling
                               steps, which must agree within 2%
charge error                   window charge less that of an ideal step at the
                               window's edge between the levels on either side
dac_delay                      the edge at which the mean rise error equals
                               the mean fall error. Moving the edge by d adds
                               2 iu d to every rise error and takes it from
                               every fall error
=============================  ==============================================

The errors are then taken about that edge, so each unit keeps only its own
asymmetry, as in the nominal set. The quiet levels include the clock
feedthrough that dac_asymmetry's held windows include, and the flat parts of
the plateaus leave it out. The transient runs gear with trtol 1 and reltol
3e-4 (failure note "Charge errors of dac_units at the default tolerances").
The bench fails if a unit moves the two holding sources other than by one unit
in opposite senses, if a unit lies outside 5 to 25 uA, if the edge lies
outside 0.3 to 0.8 T, or if an error exceeds 2e-15 C.

A unit's error also depends on the code at which it switches: the rise error
falls and the fall error rises by about 2e-17 C for each unit already
steered to vgp, because a switching unit disturbs the references that all
units share, and that disturbance divides between the virtual grounds with
the code. In the walk each unit rises and falls at the same code, so the sum of
its two errors, which is its asymmetry, carries no code term. The split
between rise and fall does: there the code term acts as a timing skew of up to
3 ps between the units, which a loop clocked at 20 ns does not notice.

Design-time runs of both decks on the netlist of commit d6210d9 at tt
without mismatch compare as follows, the dac_asymmetry data taken about its
own mean edge by the same rule.

=============================  ==================  ==================
Figure                         dac_units           dac_asymmetry
=============================  ==================  ==================
mean edge (T)                  0.52121             0.52114
unit current (uA)              12.4630 to 12.4634  12.4631 (mean)
rise + fall, units 0 to 3      2.8 to 3.9e-17 C    3.5 to 3.6e-17 C
rise + fall, units 4 to 7      3.6 to 5.4e-17 C    6.0 to 6.4e-17 C
rise, units 0 to 7             9.4 to -4.4e-17 C   1.3 to 3.6e-17 C
eight times the worst unit     0.054 mV            0.064 mV
=============================  ==================  ==================

The asymmetries agree within 2.5e-17 C a unit, 0.003 mV referred to the
input. dac_asymmetry switches units 0 to 3 between codes 4 and 5 and units 4
to 7 between codes 3 and 4, which is why its two groups differ. With the
mismatch of tt sample 1 both decks read the asymmetry of each unit between
-6e-17 and 4.8e-16 C, and they differ by 1.4e-16 C at most. bench_sndr
prints eight times the worst unit as dac_asymmetry_mv, with this run's Rin, as
the row dac_pulse_asymmetry does without mismatch.

VCO sweep
~~~~~~~~~

vco_kv counts the rising 0.9 V crossings of all eight phase outputs, each
output against its own edges, so the uneven spacing of the taps (0.10 to 0.15
of a turn at tt) drops out and a window needs only a little more than one
period.
The search transients count from 90 ns to 230 ns. The sweep holds the
differential drive at 0, +0.17, -0.17, -0.33, -0.5, +0.33 and +0.5 V about
0.9 V, each level 40 ns to settle (100 ns for the first, which starts the
ring) and then about 1.3 periods at the slowest corner. The bench fails if
the zero-drive level lies more than 3% from 12.5 MHz.

The first two steps are a rising and a falling step of the tune current
about zero. For each tap a line at the measured rate of the level before is
laid through its edges before the step, and one at the rate after through its
edges from 40 ns after the step, and the two lines cross where an ideal VCO
would have stepped. The mean of the taps' crossings, less the middle of the
drive's 5 ns ramp, is the step's effective delay (the method of
scripts/tune_delay.py, with the taps kept apart). For a first-order lag that
delay is the time constant, so tune_lag_s is the mean of the two steps. It
counts the 30 kOhm drive resistors and the tune node as vco_tune does, but the
phases carry lumped 0.35 pF loads instead of the samplers' input stages, and
at tt vco_kv reads 3.8 to 4.0 ns, where vco_tune reads 4.4 to 6.4 ns (the
worst of five rising steps, at -20, 27 and 100 C).

Against commit 474f5c0
~~~~~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim signoff/nipringadc.toml model_sndr --corner tt --samples 2``
on commit 474f5c0 (old) and d6210d9 (new), the same mismatch draws in both.

=========================  ===========================  ===========================
Figure                     sample 1, old / new          sample 2, old / new
=========================  ===========================  ===========================
Kv frequencies             within 0.012%                within 0.010%
unit currents              within 0.7 nA                within 1.4 nA
k1                         0.25069 / 0.25072            0.25075 / 0.25077
k2                         0.71778 / 0.71788            0.71274 / 0.71281
k0                         0.41193 / 0.41198            0.40014 / 0.40018
dac_delay (T)              0.52 / 0.5213                0.52 / 0.5210
tune_lag_s (ns)            4 / 3.94                     4 / 3.77
sndr_db                    70.49 / 69.71                68.13 / 69.30
hd2_db                     -98.0 / -82.1                -73.5 / -79.4
CPU per run (s)            112.9 / 64.1                 111.5 / 64.9
=========================  ===========================  ===========================

The Kv currents agree within 0.01 uA. The old lowest level was read over
700 ns and the new one over 340 ns, and they agree within 0.5 kHz at 4.34 and
4.39 MHz (failure note "Lowest Kv level read slow after the full swing").

The SNDR moves for two reasons. The measured charge errors carry each unit's
mismatch, about ten times the nominal asymmetry, and move HD2 either way. And
one record moves by more than the loop's own spread for very small changes:
the old parameters of sample 1 with only the new unit currents and Kv table
read 69.64 dB instead of 70.49 dB. model.measure.run on the parameter files of
the new runs, with their seeds and 65536 clocks, separates the terms.

=================================  ==============  ==============
Parameters of the new tt runs      sample 1        sample 2
=================================  ==============  ==============
as measured                        69.71, -82.1    69.30, -79.4
nominal charge errors              69.64, -94.8    68.15, -73.5
zero charge errors                 69.97, -88.5    68.28, -75.4
nominal delay and lag              70.45, -82.5    69.50, -79.8
eight units at their mean          69.53, -79.1    69.87, -84.2
=================================  ==============  ==============

Each cell gives sndr_db and hd2_db. Measured rather than nominal charge
errors raise sample 2 by 1.2 dB and leave sample 1 within 0.1 dB. The
measured delay and lag move the two samples by 0.74 and 0.20 dB, about the
spread of a single record (0.56 dB standard deviation).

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

The row's ten samples a corner with every measured parameter in place:
``signoff sim -j 2 signoff/nipringadc.toml model_sndr --corner C --samples 10``
for C in tt, ss and ff on commit 86cad6e, the three corners side by side (six
runs at once), with the extracted VCO and the other blocks as schematics.

==========================  ==============  ==============  ==============
Figure, ten samples         tt              ss              ff
==========================  ==============  ==============  ==============
sndr_db                     68.06 to 70.64  66.13 to 68.69  67.32 to 69.67
sqnr_db (noise off)         69.19 to 72.84  66.82 to 69.93  67.88 to 71.14
hd2_db, worst               -72.3           -72.4           -72.2
peak phase error (steps)    2.96 or less    2.92 or less    3.11 or less
slips                       0               0               0
dac_delay (T)               0.521           0.529           0.519
dac_asymmetry_mv            0.22 to 0.45    0.41 to 1.00    0.19 to 0.28
tune_lag_s (ns)             3.2 to 4.8      2.8 to 4.6      3.2 to 4.7
threshold_error_deg         3.8 to 9.1      4.5 to 10.2     4.1 to 8.6
vco_phase_noise_dbc         -108.3 to       -108.1 to       -108.3 to
                            -107.6          -107.2          -107.8
CPU per run (s)             83 to 97        88 to 110       77 to 93
==========================  ==============  ==============  ==============

Every run meets row sndr, the lowest with 0.13 dB to spare at ss sample 4,
where the SQNR without noise is 66.82 dB and HD2 -72.4 dBc. The main DAC's
unit currents and charge errors set that harmonic (DAC and tune-lag decks
alone, below), and the phase-noise estimate takes about 0.8 dB more. The
worst seed is below the 67 dB at which the noise budget calls for
data-weighted averaging of the main DAC, which is not built yet
(signoff/pending, dac_weighted_averaging).

DAC and tune-lag decks alone
----------------------------

These runs had the measured DAC errors, retiming delay and tune lag but still
the ideal threshold grid and -120 dBc/Hz of phase noise. Runs of ``signoff sim
signoff/nipringadc.toml model_sndr --corner C --samples 2`` for each corner C
on commit d6210d9, one corner at a time, with the extracted
VCO and the other blocks as schematics. Each cell gives samples 1 and 2 (seeds
1 and 2, which also seed the noise). The CPU time counts ngspice and the
model together, with two runs side by side and other simulations on four to
six of the eight cores.

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
sndr_db                     69.71, 69.30    68.53, 68.89    70.35, 68.90
sqnr_db (noise off)         70.43, 69.70    69.81, 69.05    71.46, 69.79
hd2_db                      -82.1, -79.4    -87.9, -101.8   -86.3, -76.1
hd3_db                      -86.8, -83.1    -94.3, -78.2    -89.4, -82.7
peak phase error (steps)    2.71, 2.68      2.69, 2.65      2.73, 2.71
slips                       0, 0            0, 0            0, 0
k1                          0.251, 0.251    0.205, 0.206    0.294, 0.295
k2                          0.718, 0.713    0.695, 0.689    0.712, 0.709
k0                          0.412, 0.400    0.399, 0.385    0.408, 0.399
Kvi (per uA)                0.0205, 0.0204  0.0220, 0.0218  0.0182, 0.0182
VCO code                    11, 14          11, 14          20, 23
unit spread (%)             0.20, 0.24      0.13, 0.23      0.35, 0.30
drive bound (k2)            3.88, 3.83      3.81, 3.76      3.88, 3.84
OTA gain (dB)               66.3, 66.3      65.6, 65.5      66.1, 66.1
OTA GBW (MHz)               106, 109        105, 109        107, 109
input noise (nV/rtHz)       31.3, 31.2      30.6, 30.5      32.6, 32.5
dac_delay (T)               0.521, 0.521    0.529, 0.529    0.519, 0.519
dac_asymmetry_mv            0.38, 0.25      0.65, 0.52      0.28, 0.21
tune_lag_s (ns)             3.94, 3.77      4.09, 3.53      3.63, 3.85
CPU per run (s)             64, 65          75, 70          59, 61
==========================  ==============  ==============  ==============

Measured in these runs: the unit currents, their charge errors and mean edge,
Rin, Cint, Gsum, the drive bound, Im2, Im0, the OTA gain and bandwidth, the
input noise (an estimate), the Kv table and the tune lag. Nominal: cvg_f,
ota_swing_v, the sampler thresholds and the VCO phase noise (an estimate).

With mismatch, eight times the worst unit's asymmetry reads 0.21 to 0.65 mV,
above the 0.3 mV that row dac_pulse_asymmetry allows without mismatch. The
model carries these errors. With the parameters of the tt run of sample 2 and
the eight units set to their mean, HD2 falls from -79.4 to -84.2 dBc and the
SNDR rises from 69.3 to 69.9 dB, so unit mismatch still sets a share of the
second harmonic.

The row's own ten samples a corner (``signoff sim signoff/nipringadc.toml
model_sndr --corner C --samples 10 -j 2``, the code of commit d6210d9) all
meet row sndr, with no slip.

==========================  ==============  ==============  ==============
Figure, ten samples         tt              ss              ff
==========================  ==============  ==============  ==============
sndr_db                     67.88 to 70.51  66.80 to 68.98  66.62 to 71.41
dac_delay (T)               0.521           0.529 to 0.530  0.519
dac_asymmetry_mv            0.22 to 0.45    0.41 to 1.00    0.19 to 0.28
tune_lag_s (ns)             3.2 to 4.8      2.8 to 4.6      3.2 to 4.7
CPU per run (s)             74 to 84        71 to 85        46 to 69
==========================  ==============  ==============  ==============

The two lowest have different causes. At ss sample 4 (66.80 dB, HD2 -72.2
dBc) the measured charge errors cost 1.8 dB: with the nominal ones the same
parameters read 68.60 dB. At ff sample 9 (66.62 dB, HD2 -69.6 dBc) it is the
unit currents, which spread by 0.37%: nominal charge errors give 66.67 dB and
eight equal units 71.74 dB. The tune lag of each sample moves with its code
and mismatch; its rising and falling steps agree within 0.2 ns in every run.
The CPU time follows the machine's load: the ten ff runs took 46 to 69
CPU-seconds while the load average fell from 5 to 2.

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

Threshold and phase-noise decks alone
-------------------------------------

These runs had the measured thresholds and phase noise but still the nominal
DAC errors, retiming delay and tune lag. Runs of ``signoff sim -j 2 signoff/nipringadc.toml model_sndr --corner C --samples 2``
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

Sweeps outside CI
-----------------

``make model-sweep`` runs the model (model/sweep.py) at the parameters that
model_sndr wrote for sample 1 of each corner (MODEL_RUN, by default the last
signoff run's model_sndr folder) and writes runs/model_sweep.txt. Without noise
it holds 21 DC inputs from -0.5 to +0.5 V for 4096 clocks each and prints the
mean code, the peak phase error and the slips. With noise seed 1 it runs
records of 16384 clocks of the 100 kHz tone from -20 to 0 dBFS and prints SNDR,
SQNR, the peak phase error and the slips. It then overloads the input to 0.7 V
for 25 and for 200 clocks, returns it to 0.25 V of either sign, and prints the
clocks until the first 32-clock window after which every window's mean lies
within 0.1 LSB of the settled code.

The committed runs/model_sweep.txt was made from the parameters of the
clean-clone CI run of commit 72a760c, sample 1 of each corner, with measured
sampler thresholds. From -0.40 to +0.45 V the mean code follows 4 + 8 Vd within
0.04 LSB with no slip at every corner, except +0.45 V at ss (2 slips). At -0.45
V the loop slips at every corner (44, 89 and 12 slips at tt, ss and ff), and
the mean code lies 0.24, 0.51 and 0.05 LSB from 4 + 8 Vd. The same sweep on
the parameters of the CI run of commit 14ca16e, whose thresholds sat on the
ideal grid, held every point from -0.45 to +0.45 V within 0.04 LSB with no
slip and a peak phase error of 4.28 steps or less. The tone sweep shows the
same edge: at -1 dBFS the SNDR falls to 37.8 dB at tt and 23.9 dB at ss with
slips, where ff reads 72.6 dB. The overloads recover within 5 clocks, with up
to 5 slips. So the threshold errors of this sample take away the margin of
the phase detector at 90% of full scale. They come mostly from the phase
waveforms of ring_phases, the ring and its interpolation network with
mismatch: at tt sample 1 the thresholds with the sampler levels set to zero
already lie about 6 degrees off the grid at worst (7.2 with them), while the measured sampler levels
(20 mV offset, 2.5 mV hysteresis) move them by 1.3 degrees at most, because
each sampler input slews about 1.1 V a phase step at its crossing. The
transistor rows (dc_range) run without mismatch, and this is on
signoff/pending (range_with_mismatch).

Not built yet
-------------

The following parameters are nominal because their block run is not part of
the bench yet: the virtual-ground capacitance and the OTA's output swing. The
noise of the samplers and of the switching minor DACs, sampler kickback and
aperture, the summer's settling and the harmonics of the ring's phase answer
other than the edge interval's are not in the model.

Listed test miss
----------------

tests/test_model.py::test_sndr_of_tone_in_white_noise checks one 65536-point
record of a known tone in white noise (seed 7) against theory within 0.5 dB.
It reads 73.41 dB against 73.98 dB, about 2.5 sigma of the single-record
spread, and is kept as an expected failure. The mean over 16 seeds, checked
beside it, lies within 0.1 dB.
