Calibration
===========

After rst_n is released, cal_ctrl (rtl/cal_ctrl.sv) sets the five coarse bits
of the VCO by a successive-approximation search with the loop open. Each step
sets one more bit, waits 8 clocks and counts the ones of the frequency word f
over 64 clocks. A count above 258 clears the bit again: 256 is 12.5 MHz, and
the two counts above it are half a coarse step, so the search ends on the
nearest code rather than the highest code below 12.5 MHz (doc/logic.rst). After a
two-clock reset synchroniser and the five steps, 362 clocks or 7.24 us from the
release, cal_ctrl raises loop_en and cal_done. A count of zero, a bit of f
that keeps one value over a count (a stuck sampler), or a first count (code 16)
outside 180 to 340 raises cal_error instead and leaves the loop open.

Search with the input present
-----------------------------

While loop_en is low, the integrator's reset switches are closed and the input
current Vd / Rin flows through them, so the OTA outputs stand Vd Rsw / Rin
apart. The summer's gates are then cut from the integrator outputs and held at
vss, so the tune nodes carry the tails' current alone and the search sees the
VCO as vco_cal does. search_leak measures what is left: the change of the
differential tune current between zero input and +-0.5 V at the pins, as a
share of 12.5 MHz through Kvi. It reads at most 0.0018% over the nine corner
points (doc/failures/summer_search_leak.md), against 10.9% at tt and 39.9% at
ss -20 C with the summer that only shorted its inputs.

The converter's own search (adc_cal, -0.25 V at the pins during the search)
against the VCO's search without the integrator (vco_cal, the summer held in
its search state) gives the codes below. Each pair must lie within one code.

The codes below come from the clean-clone CI run of commit 14ca16e, on the
extracted VCO, with the search rounding to the nearest code.

=========  ============  ===============  ===============
Corner     Temperature   adc_cal code     vco_cal code
=========  ============  ===============  ===============
tt         27 C          16               15
ss         -20 C         15               15
ff         100 C         23               23
=========  ============  ===============  ===============

In the clean-clone CI run of commit a4cf86b, which truncated, the pairs were
15 and 15, 15 and 15, and 23 and 22. With the rounding vco_cal leaves the VCO
between -0.81% and +1.32% of 12.5 MHz over the nine corner points, against
-1.07% to +0.007% before.

Before the summer's gates were held, adc_cal found 18 at tt and 31 at ss
-20 C where vco_cal found 14 (whole run of commit a7fd5b6).
