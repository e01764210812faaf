Rows not met
============

A row of the specification that misses stays on signoff/pending with its
reason and best figure. This page gives the attempts behind each, and the
failure notes named here describe them.

gain at ss
----------

The gain error after calibration must stay within 5%. At ss (1.71 V, -20 C,
resistors and MIM high) the summer's tails sit in triode, which doubles its
transconductance and so k1 (doc/failures/top_ss_calibration.md).

==  ==========================================  ===============================
#   Attempt                                     Result
==  ==========================================  ===============================
1   Summer tails of 17.5 uA for the retuned     -5.98% at ss, search at code 31
    loop (commit a7fd5b6)                       (whole run of commit a7fd5b6)
2   Pair at 48/0.35 um, tails and diode four    +0.64% at ss, but the loop lost
    times wider (commit 18c8f49)                lock at -0.45 V at tt (whole
                                                run of commit 18c8f49)
==  ==========================================  ===============================

The second attempt was undone. The next one must keep the tails saturated at
ss and still reach about 4.1 k2 of drive at the input swing of a 0.45 V input.

vco_step on the extracted VCO
-----------------------------

The drawn VCO is DRC- and LVS-clean, but its ring runs at about two thirds of
the schematic's speed, so vco_tune on the extracted netlist never reaches
12.5 MHz (doc/vco_layout.rst). The layout went through three floorplans:
channel-and-track rows (28 to 50 fF of wiring a ring node), reordered rows (25
to 41 fF) and compact stages (7.9 to 11.4 fF). The schematic's node loads are
the next step. The vco_tune bench also still holds the bias cell and the
quantizer as schematics, which signoff counts against an extracted row.

levels_0 and levels_8
---------------------

adc_fixed's three DC inputs of -0.25, 0 and +0.25 V keep the code within one
level of 2, 4 and 6, so levels 0 and 8 never occur in its counted windows.
quant_sweep shows all nine levels at every corner instead (rows quant_levels_0
to quant_levels_8).

vco_step on the schematic, met
------------------------------

The step next to the calibrated code read 2.04% at ff and -20 C in the whole
run of commit a7fd5b6, after the count was made to wait 200 ns
(vco_step_settling.md) and the VCO was redesigned with a local VGS/R reference
(vco_corner_spread.md). Dense and mixed replica devices, res_xhigh_po
reference resistors and the bias-cell current in place of the reference did
not narrow the spread (vco_reference_temperature.md). In the whole run of
commit 18c8f49, with the quantizer's edge loads and the reference resistors at
108.8 um, the row is met at all nine points, with the worst step 1.96% at ff
and -20 C, so its margin is small.
