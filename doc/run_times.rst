Run times
=========

Device evaluation takes most of a converter transient, so the run time follows
the number of MOS instances that ngspice evaluates. An instance with m counts
once.

Device count
------------

Counted from the netlists, kit standard cells expanded into their transistors.

============  =================  ==============  ==============  ==============
Block         Commit 1edf527     Commit dc24caf  Commit a7fd5b6  Commit a4cf86b
============  =================  ==============  ==============  ==============
quantizer     704                428             428             428
dac_main      341                172             220             220
dac_minor     141 each           114 each        114 each        114 each
vco           245                147             174             174 (drawn)
summer        not listed         not listed      9               23
bias          95                 33              33              33
nipringadc    1,711              1,052           1,127           1,141
============  =================  ==============  ==============  ==============

The quantizer and DACs lost their kit flip-flops, XOR and gating cells to
clocked-inverter master-slave flip-flops, pass-gate XORs and NAND or NOR gates
that absorb the hold. The VCO's fixed part and coarse bits, the bias output
groups, the main DAC's common-mode sources and the minor DAC's reference sinks
became one instance a group with m and mult. The main-DAC units stay separate,
because their single errors matter. The samplers, the averaging resistors and
every analog size are unchanged. Old and new logic gave the same x, f, fr and d
words at tt, ss and ff in side-by-side runs of each block. Commit a7fd5b6 added
the redesigned VCO, with its local reference and stronger phase outputs, and the
symmetric switch drive of the main DAC (six MOS a unit). Commit a4cf86b
simulates the drawn VCO. Magic writes its 85 coarse units, their 58 dummies and
every finger as devices of their own (368 MOS), and scripts/merge_extracted.py
writes parallel fingers back as one instance with m and mult and drops the
shorted dummies (174 instances, the schematic's count), keeping all 874
capacitors. On the same layout vco_tune at tt gave the same figures to every
printed digit from both netlists, in 4.9 instead of 8.8 minutes, each on a
machine with seven other simulations running.

One microsecond at ss
---------------------

``make time-ss`` runs the first microsecond of adc_fixed at ss (supply ramp and
open loop) and records the transient time in runs/time_ss.txt.

=================  =====================  ==================  ===========
Commit             Transient time (s)     Newton iterations   Load
=================  =====================  ==================  ===========
1edf527            179.1                  15,560              1.0
dc24caf            102.2                  14,016              2.9
a7fd5b6            95.1                   13,315              0.8
=================  =====================  ==================  ===========

All are runs of ``make time-ss`` on the 8-core machine, with the load average
at their end beside them, and runs/time_ss.txt holds the last. Commit a7fd5b6
meets the 100 s target on a nearly idle machine, although its converter has 7%
more MOS than dc24caf, whose figure was taken at a load of 2.9, so the two are
not a like-for-like comparison. A closed-loop microsecond costs more than this first
one (adc_fixed at tt: 11.16 us in 39 minutes in the signoff run below).

Whole signoff run
-----------------

Every bench runs in CI at every corner of its rows. The clean-clone CI run of
commit 72a760c (.ci/run) took 102 minutes of wall time on the 8-core machine
with nothing else running, signoff/nipringadc.toml and signoff/vco.toml side
by side. The spec check took 81 minutes and the three faults 20 minutes after
it, nearly all of that the model fault's 30 model_sndr runs two at a time
(39 CPU-minutes, with 44.6 to 47.0 dB read). The deck runs add up to 476
minutes (doc/bench_times.rst, written by scripts/run_times.py from that run,
which does not list the command benches), model_sndr's 30 runs to 39
CPU-minutes and model_match's three to 67 (cpu_s as each run prints it), and
logic_flow to about 5 minutes. The clean-clone CI run of commit 14ca16e, before
model_match, the model fault and the new model decks, took 73 minutes.

==============  =====  ==========================  ================
Bench           Runs   Simulated                   Longest run
==============  =====  ==========================  ================
adc_fixed       1      24.1 us of converter        65.4 min
adc_cal         3      14.98 us of converter       45.6 min
model_match     3      block decks, 7.68 us of     23.3 min
                       converter and the model
vco_cal         9      9.4 us of VCO, quantizer,   21.7 min
                       summer and cal_ctrl, minor
                       DACs as held currents
startup         9      8.8 us of bias and three    5.6 min
                       VCOs
quant_sweep     3      3.7 us of VCO and           6.0 min
                       quantizer
vco_tune        10+3   VCO with its samplers'      3.6 min
                       input stage as load
model_sndr      30     block decks and 65536       1.4 min
                       clocks of the model
logic_flow      1      cal_ctrl through OpenROAD   5.3 min
front_offset    33     front end, one sample each  0.7 min
others          99     block benches and           under 2 min
                       logic_bench
==============  =====  ==========================  ================

adc_fixed is the longest single run and sets the wall time's floor. Its
schedule grew from 16.6 to 24.1 us, because both ends of the input range now
start from an open loop with 120 clocks to lock and the relock after an
overload is shown. The device counts above are unchanged by commit 14ca16e:
the VCO's new nbias devices are fingers of existing instances in the merged
netlist.

model_sndr and its fault
------------------------

From commit d6210d9 on, a model_sndr run takes 60 to 65 CPU-seconds at tt in
``signoff sim signoff/nipringadc.toml model_sndr --corner tt --samples 2``,
with two runs side by side and other simulations on four to six cores,
against 112 and 113 on commit 474f5c0. The decks and their shares are listed
in the Behavioural model document (Block simulations of model_sndr). Row
sndr runs the bench 30 times (tt, ss and ff, ten samples each), which took
36 CPU-minutes in the runs of that document's Figures.

The planted fault dac_unit_short (main-DAC unit 0 a tenth short) reruns row
sndr in a copy of the project, two runs at once, so its 30 runs take 15
rounds. With the fault a run took 70 and 72 CPU-seconds at tt (commit
89f01ab, the patch applied in a copy). The CPU time of a run follows the
machine's load: the row's ten samples a corner took 46 to 85 CPU-seconds a
run, and rounds of two runs 61 to 87 s of wall time, with the load average
between 2 and 7 (Behavioural model, DAC and tune-lag decks alone). The
sampler and phase-noise decks (samplers, ring_phases and tune_noise) add about
20 CPU-seconds, and with them a run took 77 to 110 CPU-seconds with six runs
at once (commit 86cad6e, Behavioural model, Figures). The fault therefore
needs about 20 to 28 minutes, longer than a single run's time-out, so the
configuration sets patience = 2, which doubles signoff's time-outs.

model_match runs once a corner. It repeats model_sndr's block decks and then
simulates 7.68 us of the converter from an operating point, which took 1430
to 1544 CPU-seconds a run (Behavioural model, Model against transistors).

The 30 mismatch samples of quant_sweep, which the plan asks for, would add
about 170 CPU-minutes (5.6 minutes a run in this run), about 720 in all, which
at this run's packing would take about 95 minutes. That does not fit the 90
minutes, so they are not in the configuration. model_sndr takes the thresholds
of each mismatch sample from short runs of the samplers alone instead
(Behavioural model, Sampler thresholds).
