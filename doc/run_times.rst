Run times
=========

Device evaluation takes most of a converter transient, so the run time follows
the number of MOS instances that ngspice evaluates. An instance with m counts
once.

Device count
------------

Counted from the netlists, kit standard cells expanded into their transistors.

============  =================  ==============  ==============
Block         Commit 1edf527     Commit dc24caf  Commit a7fd5b6
============  =================  ==============  ==============
quantizer     704                428             428
dac_main      341                172             220
dac_minor     141 each           114 each        114 each
vco           245                147             174
bias          95                 33              33
nipringadc    1,711              1,052           1,127
============  =================  ==============  ==============

The quantizer and DACs lost their kit flip-flops, XOR and gating cells to
clocked-inverter master-slave flip-flops, pass-gate XORs and NAND or NOR gates
that absorb the hold. The VCO's fixed part and coarse bits, the bias output
groups, the main DAC's common-mode sources and the minor DAC's reference sinks
became one instance a group with m and mult. The main-DAC units stay separate,
because their single errors matter. The samplers, the averaging resistors and
every analog size are unchanged. Old and new logic gave the same x, f, fr and d
words at tt, ss and ff in side-by-side runs of each block. Commit a7fd5b6 added
the redesigned VCO, with its local reference and stronger phase outputs, and the
symmetric switch drive of the main DAC (six MOS a unit).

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

Every bench runs in CI at every corner of its rows. The whole signoff run of
commit 18c8f49 in a clean clone (.ci/run) took 70 minutes on the 8-core
machine, with signoff/nipringadc.toml and signoff/vco.toml running side by
side, and its processes used 494 CPU-minutes (user time of the run). The run
of commit a7fd5b6 before it used 594. doc/bench_times.rst gives each bench's
runs, written by scripts/run_times.py from the 18c8f49 run, with the transient
analysis time that ngspice reports for the decks that ask for it.

The saving is in adc_cal and vco_cal, whose calibration logic runs through
XSPICE bridges and d_cosim. ngspice drops trtol from 7 to 1 for the whole
circuit when any XSPICE device is present, which took these two benches about
1.5 to 1.7 times as long as the same circuit at 7. Both decks now set
xtrtol=7. runs/xtrtol_shift.txt records the pair of runs at tt behind this:
the search, its timing and its code are unchanged, vco_cal's frequency error
moves by 0.1 points and adc_cal's mean codes by one and two clocks in 96.

==============  =====  ==========================  ================
Bench           Runs   Simulated                   Transient a run
==============  =====  ==========================  ================
adc_cal         3      14.98 us of converter       35 to 42 min
vco_cal         9      9.4 us of VCO, quantizer    12 to 18 min
                       and cal_ctrl, minor DACs
                       and summer as held currents
adc_fixed       1      16.6 us of converter        42 min
vco_tune        10     about 9 us of VCO and       wall 8 to 13 min
                       quantizer
startup         9      8.8 us of bias and three    wall 4 to 7 min
                       VCOs
quant_sweep     3      3.7 us of VCO and           wall 6 min
                       quantizer
front_offset    33     front end, one sample each  wall 1 to 2 min
dac_asymmetry   3      main DAC                    wall 2 to 3 min
dac_mc          30     85 ns of main DAC           seconds
ota_ac          9      ac analyses                 seconds
bias_loop       9      ac analysis                 seconds
vco_tune (vco)  3      extracted VCO, bench as     wall about 19 min
                       above
==============  =====  ==========================  ================

The 494 CPU-minutes are still past the 360 CPU-minute ceiling of the plan, and
on a 2-core machine this run would not fit in 120 minutes. adc_cal (121
minutes), vco_cal (137) and vco_tune (102 on the schematic, and three runs of
about 19 minutes of wall time each on the extracted VCO) are most of it. The 30 mismatch samples of quant_sweep, which
the plan asks for, would add about 150 CPU-minutes and are not in the
configuration yet (signoff/pending).
