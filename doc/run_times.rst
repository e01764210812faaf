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
commit a7fd5b6 in a clean clone (.ci/run) took 98 minutes on the 8-core
machine, and its processes used 594 CPU-minutes (user time of the run). For its
first 47 minutes four design simulations shared the machine, and its vco_tune
runs were held stopped for 9 minutes so that the adc_cal runs could finish
inside their time-out, so its wall times are longer than a quiet run's.
doc/bench_times.rst gives each bench's runs, written by scripts/run_times.py
from that run, with the transient analysis time that ngspice reports for the
decks that ask for it.

==============  =====  ==========================  ================
Bench           Runs   Simulated                   Transient a run
==============  =====  ==========================  ================
adc_cal         3      14.98 us of converter       73 to 83 min
vco_cal         9      9.4 us of VCO, quantizer    23 to 34 min
                       and cal_ctrl, minor DACs
                       and summer as held currents
adc_fixed       1      16.6 us of converter        53 min
vco_tune        10     about 9 us of VCO and       wall 8 to 22 min
                       quantizer
startup         9      8.8 us of bias and three    wall 2 to 4 min
                       VCOs
quant_sweep     3      3.7 us of VCO and           wall 3 min
                       quantizer
front_offset    33     front end, one sample each  wall under 1 min
dac_asymmetry   3      main DAC                    wall 1 min
dac_mc          30     85 ns of main DAC           seconds
ota_ac          9      ac analyses                 seconds
bias_loop       9      ac analysis                 seconds
==============  =====  ==========================  ================

The 594 CPU-minutes are far past the 360 CPU-minute ceiling of the plan, and
on a 2-core machine this run does not fit in 120 minutes. adc_cal (233
minutes) and vco_cal (241) are most of it. vco_cal's minor DACs and summer were
replaced by their held currents. In a side-by-side pair at tt and 27 C on the
first VCO (design runs, not recorded in runs/) this took the run from 30.7 to
22.5 minutes of wall time, but the search ended one code lower (13 against 14)
and the frequency error moved from -0.18% to -1.33%, so the stand-ins are not
exact. The redesigned VCO's stronger outputs cost more than the stand-ins
saved. adc_fixed grew
from 11.16 us to 16.6 us with the two windows at 90% of full scale. The 30
mismatch samples of quant_sweep, which the plan asks for, would add about 150
CPU-minutes and are not in the configuration yet (signoff/pending).
