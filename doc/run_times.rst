Run times
=========

Device evaluation takes most of a converter transient, so the run time follows
the number of MOS instances that ngspice evaluates. An instance with m counts
once.

Device count
------------

Counted from the netlists, kit standard cells expanded into their transistors.

============  =================  ==============
Block         Commit 1edf527     Commit dc24caf
============  =================  ==============
quantizer     704                428
dac_main      341                172
dac_minor     141 each           114 each
vco           245                147
bias          95                 33
nipringadc    1,711              1,052
============  =================  ==============

The quantizer and DACs lost their kit flip-flops, XOR and gating cells to
clocked-inverter master-slave flip-flops, pass-gate XORs and NAND or NOR gates
that absorb the hold. The VCO's fixed part and coarse bits, the bias output
groups, the main DAC's common-mode sources and the minor DAC's reference sinks
became one instance a group with m and mult. The main-DAC units stay separate,
because their single errors matter. The samplers, the averaging resistors and
every analog size are unchanged. Old and new logic gave the same x, f, fr and d
words at tt, ss and ff in side-by-side runs of each block.

One microsecond at ss
---------------------

``make time-ss`` runs the first microsecond of adc_fixed at ss (supply ramp and
open loop) and records the transient time in runs/time_ss.txt.

=================  =====================  ==================  ===========
Commit             Transient time (s)     Newton iterations   Load
=================  =====================  ==================  ===========
1edf527            179.1                  15,560              1.0
dc24caf            102.2                  14,016              2.9
=================  =====================  ==================  ===========

Both are runs of ``make time-ss`` on the 8-core machine, with the load average
at their end beside them, and runs/time_ss.txt holds the second. The target of
100 s is not met yet. A closed-loop microsecond costs more than this first
one (adc_fixed at tt: 11.16 us in 39 minutes in the signoff run below).

Whole signoff run
-----------------

Every bench now runs in CI at every corner of its rows. The whole signoff run of
commit dc24caf in a clean clone took 99 minutes for the spec check on the
8-core machine, with two design simulations running beside it, so each run had
about three quarters of a core. doc/bench_times.rst gives each bench's runs,
written by scripts/run_times.py from that run.

==========  =====  ==========================  ================
Bench       Runs   Simulated                   Wall time a run
==========  =====  ==========================  ================
adc_cal     3      14.98 us of converter       81 to 84 min
vco_cal     9      9.4 us of VCO, quantizer,   36 to 43 min
                   minor DACs and cal_ctrl
adc_fixed   1      11.16 us of converter       39 min
vco_tune    10     about 6.8 us of VCO and     8 to 12 min
                   quantizer
startup     9      8.5 us of bias and three    2 to 3 min
                   VCOs
dac_mc      30     85 ns of main DAC           seconds
ota_ac      9      ac analyses                 seconds
bias_loop   9      ac analysis                 seconds
==========  =====  ==========================  ================

The runs add up to 780 minutes of wall time, about 600 CPU-minutes. That is
past the 360 CPU-minute ceiling of the plan, and vco_cal (359 minutes in all)
and adc_cal (248) are the places to cut next. On a 2-core machine this run does
not fit in 120 minutes.

Solver settings
---------------

adc_fixed and adc_cal run with KLU and reltol 3e-3. The shift of their figures
against the default reltol of 1e-3 has not been measured.
