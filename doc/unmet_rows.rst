Rows not met
============

A row of the specification that misses stays on signoff/pending with its
reason and best figure. This page gives the attempts behind each, and the
failure notes named here describe them. Rows that were met after several
attempts keep their record here.

VCO frequency against temperature and the resistor corner
----------------------------------------------------------

The ring's frequency at a fixed code falls about 0.2% per kelvin and follows
the poly resistor's corner, so the fast cold point calibrates at a low code
with the largest step, and the crossings of the corners (fast MOS with high
passives, slow MOS with low passives) leave the coarse range
(signoff/pending, vco_temperature and vco_crossings).

==  ==========================================  ===============================
#   Attempt                                     Result
==  ==========================================  ===============================
1   Replica devices of the reference at high    Drift 1.7% at -20 C and -4.8%
    density (w 0.5, l 4)                        at 100 C, but 0.80 to 1.20 over
                                                the nine points
2   One dense and one sparse replica            0.81 to 1.14 over the nine
                                                points
3   res_xhigh_po reference resistors            Spread 1.37 instead of 1.35,
                                                because the resistor's own
                                                corners are wider
==  ==========================================  ===============================

doc/failures/vco_reference_temperature.md records the three. A reference
current that does not follow the poly resistor's corner (a switched-capacitor
reference at the clock, for example) is the remaining fix and is a new block.
On the drawn VCO the step is largest at tt -20 C (1.97%), where the samplers'
kickback pulls the code nearest 12.5 MHz towards the clock's fourth
subharmonic (doc/vco_layout.rst).

Gain and offset after calibration
---------------------------------

The summer's tails sat in triode at ss -20 C, which doubled Gsum and k1
(doc/failures/top_ss_calibration.md). Three attempts are recorded below. The
third kept the tails saturated at every corner and met gain at ss, but on the
drawn VCO the loop at tt then slipped without end after a close. The VCO's
tune response was too slow for the loop to stop a slip at the summer's bound
(doc/failures/top_cal_close_slip.md). With nbias fed at the ring current, the
RZ unit at 5 uA and tails of 17.5 uA, adc_cal reads +0.21% at tt, +0.38% at
ss and +0.33% at ff (`signoff sim signoff/nipringadc.toml adc_cal --corner C`
on commit ddc20f3).

==  ==========================================  ===============================
#   Attempt                                     Result
==  ==========================================  ===============================
1   Summer tails of 17.5 uA for the retuned     -5.98% at ss, search at code 31
    loop (commit a7fd5b6)                       (whole run of commit a7fd5b6)
2   Pair at 48/0.35 um, tails and diode four    +0.64% at ss, but the loop lost
    times wider (commit 18c8f49)                lock at -0.45 V at tt (whole
                                                run of commit 18c8f49)
3   Folded pair behind 0.68 dividers, tails     +0.64% at ss and +0.06% at ff,
    of 18 uA, gates held while the loop is      but at tt -42.2% after a slip
    open (commit d05999b)                       that never ends (CI run of
                                                commit a4cf86b)
4   As 3, with nbias fed at the ring current,   +0.21% at tt, +0.38% at ss,
    RZ unit of 5 uA and tails of 17.5 uA        +0.33% at ff (commit ddc20f3)
==  ==========================================  ===============================

Coarse unit matching
--------------------

The coarse units are single w 2, l 8 devices, the longest of the kit's
continuous models. coarse_carry draws 30 mismatch samples of the unit diode and
the five coarse groups at tt and reads the error of the 01111 to 10000 step
(signoff/pending, coarse_carry). The attempts below changed only the units, in
design-time variants of the coarse_carry deck in which every unit is a series
stack of w 2, l 8 devices at the same current (`signoff sim` with 30 samples
at tt, commit ddc20f3).

==  ==========================================  ===============================
#   Attempt                                     Result
==  ==========================================  ===============================
1   Units of l 48                               refused by the model set that
                                                signoff loads
                                                (doc/failures/vco_unit_length.md)
2   Stacks of two devices (l 16)                -10.7% to +10.8% at 3 sigma
3   Stacks of four devices (l 32)               -5.8% to +5.2% at 3 sigma
==  ==========================================  ===============================

The single units read -19.4% to +15.9% (sigma 5.9%). A stack of eight devices
reads -2.1% to +1.6% (sigma 0.62%), inside the 3% of the plan, with the unit
diode at 1.00 V. It takes eight times the array's gate area and a series-stack
array in layout/vco.py, which is not drawn yet.

SNDR of the transistor converter with a tone
--------------------------------------------

adc_tone runs the converter at tt with code 15 held and a -6 dBFS tone at
97.66 kHz, at tone phases of 0, 90, 180 and 270 degrees, and reads the power
mean of the four records of 1024 clocks under a Hann window (row tone_sndr, 66
dB). The three attempts on the summer below were read on one record at phase 0
alone, whose figure lies near the best of the four.

==  ==========================================  ===============================
#   Attempt                                     Result at phase 0
==  ==========================================  ===============================
1   Degenerated pair (the summer before)        57.3 dB, HD3 -64.4 dBc
2   Sense followers and shunts, cascoded sense  61.4 dB, HD3 -72.4 dBc, HD2
    mirror left out (summer of b8bfecd)         -80.5 dBc
3   Degeneration 24.6 kohm, Gsum 32.2 uA/V,     65.35 dB, HD3 -74.1 dBc, HD2
    k1 0.29 on the drawn VCO                    -83.2 dBc
==  ==========================================  ===============================

doc/failures/summer_compression.md records the second and third. On the
summer of the third the four phases read 65.35, 61.60, 62.71 and 62.58 dB, a
power mean of 62.86 dB (`make tone`, runs/adc_tone.txt). With the summer's
kit capacitors and 56 uA sources the clean-clone CI run of commit 312ee0b
reads 61.22 dB, and runs that change that circuit by almost nothing read up
to 63.67 dB, so one run's mean moves by more than 2 dB
(doc/failures/tone_band_edge.md). What is left is
noise in the bins at the band edge, 391 to 488 kHz, rising beyond the band;
runs that replace one block at a time with a behavioural one, and what they
found, are in doc/failures/tone_band_edge.md. Part of the cause is the VCO's
answer to a tune step, which depends on the ring's phase once an edge interval
(0.020 steps peak to peak for one NRZ code at tt) because the step reaches the
ring's sources before its sinks. Three attempts at it are recorded:

==  ==========================================  ===============================
#   Attempt                                     Result
==  ==========================================  ===============================
1   Seven decoupling units on pbias, none on    65.69 dB over four phases; tune
    nbias (0.013 steps)                         delay 8.43 ns at ss 100 C, past
                                                row vco_tune_delay
2   Four units on pbias, none on nbias (0.014   63.62 dB; tune delay 8.27 ns at
    steps, commit c980e22)                      ff 100 C; model_sndr 58.76 dB
                                                at ss
3   nbias's diode and feed twice as wide at     63.68 dB over four phases; vco
    the same density, no unit on nbias (0.009   step 2.007% at ff -20 C, past
    steps, lag 3.57 ns)                         row vco_step
==  ==========================================  ===============================

None is kept, and row tone_sndr stays on the pending list with its four-phase
figure. The third attempt halved the answer's part once an edge interval and
moved the tone's figure by 0.8 dB only, so that part is not the main cause of
the miss.

Met after several attempts
--------------------------

vco_step on the extracted VCO. The drawn ring ran at two thirds of its
schematic speed through three floorplans (doc/vco_layout.rst). With every
device written as its drawn fingers, N0 at 38, node loads at w 0.6 and the
reference resistors at 92 um, the row is met at the nine points on the
extracted netlist (doc/failures/vco_layout_node_loads.md).

levels_0 and levels_8. The levels are counted over all five windows of
adc_fixed, and the windows at -0.45 and +0.45 V reach levels 0 and 8.
