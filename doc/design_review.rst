Design review
=============

The plan was reviewed before design work by reading and hand calculation
against the specification, with a small discrete-time model of the loop. A
second reading of the plan added the cases S1 to S5, the plan's revision added
R11 to R15, a review of the first converter runs added L1 to L9, and a
review of the corners work added C1 to C5 and the slip after it C6, each confirmed on an operating point
of the block concerned. C7 records the summer's compression, found by a transistor run with a tone. Each row
gives the failing case, its severity, the fix and the test or run that covers
it. A test marked pending is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Both DACs NRZ and switching 0.55 T after the sample leave three
       numerator terms for two coefficients. The best pair gives 61 to 69 dB
       SQNR and slips with 20% more VCO gain.
     - blocks SNDR
     - A second minor DAC, return-to-zero in the low half of the clock and
       driven by f, compensates the loop delay (k0).
     - scripts/loop_coefficients.py (worst SQNR over 27 coefficient sets);
       adc_fixed shows the loop settling, and model_sndr (row sndr) runs the
       loop at every corner and sample.
   * - R2
     - Comparing each phase only with its complement gives five levels, with
       the units switching in fixed pairs and HD2 near -70 dBc.
     - blocks SNDR
     - Four samplers compare a phase with the next phase's complement:
       sixteen thresholds and nine levels.
     - adc_fixed counts each level (rows levels_0 to levels_8). Thresholds
       enter the model from model_sndr's samplers deck in every run.
   * - R3
     - The XOR detector folds past 180 degrees. Overshoot at +0.25 V with
       the loop gains 26 to 42% high at ff folds the detector.
     - blocks gain, offset, SNDR at ff
     - Nine levels, and coefficients chosen so that the phase error stays
       inside the detector with every coefficient moved by 30%.
     - scripts/loop_coefficients.py (peak phase error, DC to 0.3 V and the
       tone). adc_cal at ff. ``make model-sweep`` prints the model's peak phase
       error from -0.5 to +0.5 V and over tone level (runs/model_sweep.txt).
   * - R4
     - The tune input swings widely (4 to 20 MHz from clock to clock), and an
       unstarved keeper can latch a ring at 30% current.
     - blocks VCO and headroom
     - The tune inputs must move the VCO monotonically from 0.3 to 1.7 of
       12.5 MHz, the keepers are starved, and the coefficient search keeps the
       tune demand within that range.
     - vco_tune prints the tune-range ends and monotonicity at every corner
       in CI. In the whole signoff run of commit a7fd5b6 the ring stops at the
       low end of the sweep (ratio 0) at all nine points, past 0.3, and
       reaches 1.75 to 1.93 at the high end, monotonic at eight points. Still
       open.
   * - R5
     - A ring of four pseudo-differential stages has a static state that a
       supply ramp can enter, and a stopped ring calibrates to 11111 without
       a sign.
     - blocks VCO frequency
     - A VCO enable holds one stage pair apart until reset is released, and
       cal_ctrl sets cal_error on a zero count or a count at code 16 outside
       180 to 340.
     - startup (rows vco_runs_code0, vco_runs_code16, vco_runs_code31),
       at every corner in CI: the ring runs at all nine points at each code
       (7.70 MHz or more) in the signoff run of commit dc24caf. logic_bench
       (row logic_failures) ends a frozen ring in cal_error, and a sampler
       bit stuck at 0 or 1 in cal_error after the first step, because
       cal_ctrl fails a count over which a bit of f never changes
       (doc/logic.rst).
   * - R6
     - At a corner 1.20 times fast the step at the calibrated code exceeds 2%.
     - costs margin
     - The speed spread at a fixed code is held to 0.80 to 1.18 of typical,
       and the count resolves 0.4%.
     - vco_tune (row vco_step) and vco_cal at every corner and temperature,
       in CI. With the redesigned VCO the ring runs at 0.84 to 1.14 of typical
       at code 16 over the nine points, and vco_step exceeds 2% at ff -20 C
       alone (whole signoff run of commit a7fd5b6), so this finding is still
       open.
   * - R7
     - The 96-clock mean moves with the loop state over the window, and the
       source impedance takes another 1% of gain.
     - costs margin
     - Gain is taken against the voltage at the input pins, and the window
       starts a fixed number of clocks after each step.
     - `make window-shift` (runs/window_shift.txt).
   * - R8
     - The model agreement row cannot hold if the model lacks the offset and
       gain terms of the transistors.
     - costs margin
     - The model takes its terms from block simulations at the same corner.
     - model_match, met at tt, ss and ff (Behavioural model, Model against
       transistors).
   * - R9
     - The CI estimate counted too few converter runs.
     - costs margin
     - vco_tune searches the code and simulates three codes, and the run
       table counts every corner.
     - `make time-ss` (runs/time_ss.txt) and the bench run times in
       doc/run_times.rst.
   * - R11
     - The CPU table priced vco_cal at half the converter per microsecond,
       and the landed run showed the whole signoff run far past the CI time
       once every bench runs at every corner.
     - blocks CI
     - Lean transistor logic in the quantizer and DACs, unit groups as one
       instance with m and mult, and a shorter start-up bench: 1,711 MOS
       became 1,052, and the first microsecond at ss 179 s became 103 s.
       Every bench now runs in CI at every corner of its rows.
     - `make time-ss` (95.1 s for the first microsecond at ss on commit
       a7fd5b6) and doc/run_times.rst (whole signoff run of commit a7fd5b6:
       98 minutes, 594 CPU-minutes, still past the 360 ceiling, so the
       finding stays open).
   * - R10
     - Unshaped main-DAC units at 0.2% sigma take most of the SNDR margin.
     - costs margin
     - The unit is designed for a sigma near 0.1%.
     - dac_mc (row dac_sigma). model_sndr prints HD2 and HD3 with each
       sample's unit currents.
   * - S1
     - After an overload (or when the loop first closes at a random phase),
       the clipped integrator drive exceeds the NRZ minor DAC's full output
       (4 k2), so no code can stop the VCO and the loop slips for ever with a
       mean code near 4. Seen in the first closed-loop run at tt.
     - blocks gain and offset
     - The summing resistors became a degenerated PMOS pair (cell summer)
       whose tails bound the drive, from the same bias units as the minor DAC:
       first at 3.2 k2, now at 4.0 k2 (35 uA), which also holds inputs to 90%
       of full scale (L9).
     - scripts/loop_coefficients.py (starts that never lock, against the
       bound); adc_fixed closes the loop at an arbitrary phase and locks, and
       overloads to 0.7 V and returns to 0.25 V (row overload_relock).
   * - S2
     - The DAC pulse asymmetry error scales with 4 - abs(code - 4), not as a
       fixed offset, and at -6 dBFS puts a 200 kHz harmonic far above the
       noise budget while the offset row still passes.
     - blocks SNDR
     - The asymmetry budget is 0.3 mV at zero input, and the model must apply
       each unit's measured rise and fall charge errors per transition.
     - model_sndr measures each unit's rise and fall charge errors in every
       run and applies them on every transition.
   * - S3
     - An interpolating sampler that compares ph[k] with the complement of
       ph[k+1] sees two signals at the same rail, so offset decides and an
       NMOS latch with both inputs low cannot decide. Seen in the quantizer's
       first functional run (thresholds wandering from 22.8 to 26.2 degrees).
     - blocks SNDR
     - Each interpolating sampler compares the averages of ph[k], ph[k+1] and
       of ph[k+4], ph[k+5], which cross at 0.9 V midway. A 270 fF load on
       every phase input of the quantizer stretches the edges to about two
       phase steps, and each average weights its earlier phase 0.56.
     - adc_fixed (rows levels_0 to levels_8). model_sndr passes the sixteen
       thresholds with each sample's mismatch to the model.
   * - S4
     - During the search the input current flows through the closed reset
       switches, and the integrator's output offset shifts the VCO by several
       percent, which the search absorbs.
     - costs vco_frequency margin
     - The first fix shorted the summer's inputs while loop_en was low, which
       changed nothing because those inputs are the driven OTA outputs (C1).
       The summer's gates are now cut from the integrator and held.
     - See C1.
   * - S5
     - Nothing drove the VCO enable, and a search started before the bias
       settled could keep wrong early bits.
     - blocks vco_frequency
     - The top level drives the VCO enable from rst_n through a kit buffer.
       rst_n must stay low for 5 us after the supply is in range.
     - adc_cal and vco_cal ramp the supply from zero and release rst_n only
       0.3 us after the ramp, which is harder than the rule. startup releases
       the enable 5 us after a 2 us ramp, at every corner in CI.
   * - R12
     - The span fixes the mean step at typical, so a point s times fast steps
       1.61% s F e, and the first VCO had F 1.13 and e 1.19 with the typical
       code on the 01111 to 10000 carry.
     - blocks vco_step at fast points
     - The VCO was redesigned with a local reference that makes the delay go as
       R times C, units of one 2 by 8 um device, and tune paths whose common
       mode cancels. vco_tune prints F (span_factor) and e (step_excess).
     - vco_tune at the nine points in CI. In the whole signoff run of commit a7fd5b6 vco_step read 1.55% to 1.92% at eight points and 2.04% at ff -20 C. In the whole run of commit 18c8f49, with the quantizer's edge loads and the reference resistors at 108.8 um, it reads 1.66% to 1.96%, the worst at ff -20 C, so the row is met with little margin (doc/unmet_rows.rst). On the drawn VCO (clean-clone CI run of commit a4cf86b) it reads 1.40% to 1.97%, the worst at tt -20 C.
   * - R13
     - k1 moves with the VCO speed times Gsum Iu / Cint, so it spans about 0.65
       to 1.5 of typical, and the committed VCO left all three coefficients
       28 to 36% low.
     - blocks gain, offset and SNDR at the ends
     - The loop was retuned to the redesigned VCO's measured Kvi (minor-DAC
       units from seven and five bias units, summer tails of 17.5 uA). The
       loop model over k1 from 0.65 to 1.5 and the VCO spread gives a worst
       SQNR of 70.4 dB and a peak phase error of 2.93 steps (3.19 with the
       first VCO's spread), so the minor DACs were not moved onto the VCO's
       master current.
     - scripts/loop_coefficients.py (doc/loop_coefficients.rst); adc_cal at
       every corner. In the whole signoff run of commit a7fd5b6 adc_cal reads +0.74% gain at tt and -0.20% at ff, but -5.98% at ss -20 C, where the search ends at code 31 (pending).
   * - R14
     - The main DAC's pulse asymmetry scales with the transition density and
       turns a tone into a term at twice its frequency.
     - blocks SNDR
     - Budget 0.3 mV at zero input. dac_asymmetry found 0.49 to 0.78 mV,
       because the vgp side switched from dn and the vgn side from d, one
       buffer later. A second slave gives dp on the same edge as dn, and both
       NAND gates take the slave outputs (doc/failures/dac_pulse_asymmetry.md).
     - dac_asymmetry (row dac_pulse_asymmetry) at every corner. In the whole signoff run of commit a7fd5b6: 0.063 mV at tt, 0.105 mV at ss and 0.030 mV at ff. The
       model applies the per-unit errors that model_sndr measures in each run.
   * - R15
     - The noise budget leaves about 1 dB for phase noise and the worst seed.
     - costs the SNDR margin
     - The budget carries these lines; data-weighted averaging of the main DAC
       is the fallback if the worst seed falls below 67 dB.
     - model_sndr at every corner and sample, with the phase noise and
       sampler thresholds measured. The worst seed reads 66.13 dB (ss sample
       4, HD2 -72.4 dBc, set by the main DAC's unit and charge errors), so
       the fallback is called for and not built yet (signoff/pending,
       dac_weighted_averaging).
   * - L1
     - vco_cal reported cal_done 201 clocks after the reset release instead of
       362, because the bridge into cal_ctrl had two thresholds and a clock
       edge inside the band counted twice.
     - blocks vco_frequency and cal_time
     - One bridge threshold at half the supply
       (doc/failures/cal_clock_bridge.md).
     - vco_cal, row cal_clocks (exactly 362) at the nine points. 362 at all nine points in the whole signoff run of commit a7fd5b6.
   * - L2
     - The ring at code 16 spread from 0.76 to 1.31 of typical over the nine
       points, so the search could not reach 12.5 MHz at ss -20 C and ff
       -20 C.
     - blocks gain, offset, vco_frequency and cal_time
     - The redesigned VCO (R12).
     - startup at the nine points. Code 16 at 10.58 to 14.28 MHz in the whole signoff run of commit 18c8f49 (10.63 to 14.35 MHz, 0.84 to 1.14 of tt 27 C, in that of commit a7fd5b6). At the crossings the spread is wider (pending, vco_crossings).
   * - L3
     - The phase outputs swung only 0.6 to 1.57 V under the averaging network
       and the sampler kickback.
     - blocks SNDR
     - Starved output inverters at about 35 uA with 140 fF of gate oxide each,
       so the edges stay near one phase step.
     - vco_tune, rows vco_output_high and vco_output_low. Lowest high level 1.008 of vdd and highest low level 0.002 of vdd in the whole signoff run of commit a7fd5b6.
   * - L4
     - Loop gains over the corners (R13).
     - blocks gain, offset and SNDR at the ends
     - See R13.
     - See R13.
   * - L5
     - Main-DAC pulse asymmetry (R14).
     - blocks SNDR
     - See R14.
     - See R14.
   * - L6
     - With inputs of -0.25 to +0.25 V the code never reaches levels 0 and 8.
     - costs coverage of the quantizer
     - quant_sweep turns the VCO phase once against the fs/4 reference with
       the loop open and prints the level counts and the sixteen thresholds.
     - quant_sweep at every corner (rows quant_levels_0 to quant_levels_8,
       quant_threshold_error, quant_folded_error). Every level occurs at tt, ss and ff in the whole signoff run of commit a7fd5b6. The interpolation skew of that run (doc/failures/quant_interpolation_skew_ff.md) is removed in the quant_sweep runs of commit 0cc2330, and in the whole signoff run of commit 18c8f49 the threshold error reads 0.53 to 2.49 degrees and the folded error 0.46 to 0.60 degrees over tt, ss and ff. levels_0 to levels_8
       of adc_fixed are met (13 or more clocks each in the clean-clone CI
       run of commit 14ca16e). The thresholds of each
       mismatch sample enter the model from short sampler runs in model_sndr
       rather than from 30 quant_sweep runs. Counted over all five windows
       of adc_fixed, levels 0 and 8 occur 15 and 59 times, and on the drawn
       VCO the threshold error reads 2.87 to 3.43 degrees (CI run of commit
       a4cf86b), up from 0.53 to 2.49 on the schematic, because the drawn
       ring nodes carry 10.2 to 15.0 fF of effective wiring each.
   * - L7
     - The long benches run with KLU and reltol 3e-3, and the shift against
       the defaults was not measured.
     - costs margin
     - `make solver-shift` runs adc_fixed at tt both ways.
     - runs/solver_shift.txt (netlists of commit f8ba64f): the mean codes move
       by one clock in 96 (0.01 code), the gain error from +0.21% to -0.32%
       and the offset from +0.09% to +0.04% of full scale.
   * - L8
     - bsim4v5.out, ngspice output, was committed at the root.
     - costs nothing
     - Removed and ignored.
     - .gitignore.
   * - L9
     - The mean code was compressed by about 0.3 code near 80% of full scale,
       because the summer bounded the drive at 3.2 k2 and 0.45 V needs 3.6 k2.
     - blocks the input range
     - The bound was raised to 4.0 k2, where the loop model still shows every
       start locking (doc/failures/top_dc_range.md).
     - adc_fixed at -0.45 and +0.45 V (row dc_range). 0.086 code at tt in the whole signoff run of commit a7fd5b6.
   * - L10
     - adc_cal at ss -20 C calibrated to code 31 and read -5.98% gain. The
       summer's tails had 0.077 V across them at ss and sat in triode, which
       shunted the degeneration and doubled Gsum, so k1 at ss was about twice
       its design value.
     - blocks gain at ss
     - Three attempts (doc/unmet_rows.rst). The third, the folded summer of
       C2, keeps the tails saturated at every corner.
     - adc_cal at every corner and adc_fixed at tt. adc_cal at ss reads
       +0.64% at code 15 (signoff sim on commit c4bc633, extracted VCO).
   * - L11
     - ota_ac took the phase margin as 180 degrees plus the continuous loop
       phase, so an OTA with its Miller capacitors on the wrong outputs read
       360 degrees and passed.
     - hides a broken OTA
     - The phase is taken into (-360, 0] before the margin
       (doc/failures/ota_pm_phase_wrap.md).
     - Planted fault tests/faults/ota_compensation_swap.patch, which must
       fail spec:ota_pm.
   * - L12
     - adc_cal and vco_cal ran at trtol 1, which ngspice forces on a circuit
       with XSPICE devices, and took about 1.5 to 1.7 times the time of the
       same circuit at its default of 7.
     - costs CI time
     - `set xtrtol=7` in both decks, with the shift measured at tt.
     - runs/xtrtol_shift.txt: vco_cal 1161 s to 765 s with the same code,
       clocks and time and the error 0.1 points apart; adc_cal 3622 s to
       2093 s with the same code and the mean codes one and two clocks in 96
       apart.
   * - L13
     - The drawn VCO's ring nodes carried 28 to 50 fF of wiring, and the
       extracted ring ran at less than half its schematic speed.
     - blocks the extracted rows
     - The ring was redrawn as compact stages, with 7.7 to 11.2 fF a node
       (doc/vco_layout.rst), and the schematic was then resized for that
       wiring (C3).
     - signoff/vco.toml (DRC, LVS, extraction, vco_tune extracted at every
       corner). The planted fault tests/faults/vco_drain_open.patch must
       fail lvs.
   * - L14
     - The startup bench fed its code-31 ring from ib_m0, which carries five
       units since the retune, so that ring ran at 12.5 uA instead of 10 uA.
     - costs the accuracy of vco_runs_code31
     - A quarter-size diode beside the ring's own takes the fifth unit away.
     - startup at the nine points.
   * - C1
     - While loop_en was low the input current flowed through the
       integrator's reset switches and held the OTA outputs Vd Rsw / Rin
       apart. The summer's short between those two driven outputs changed
       nothing, so the input reached the tune nodes during the search
       (search_leak on the old summer: 10.9% of 12.5 MHz at tt and 39.9% at
       ss -20 C for 0.5 V at the pins).
     - blocks gain at ss and vco_frequency in the converter
     - The summer's gates are cut from the integrator outputs and held at
       vss while loop_en is low, so only the tails' current reaches the tune
       nodes (doc/failures/summer_search_leak.md). vco_cal holds the real
       summer in this state.
     - search_leak (row search_leak, at most 0.3%) at every corner and
       temperature: at most 0.0018% on commit d05999b. adc_cal's search code
       against vco_cal's in the clean-clone CI run of commit a4cf86b: 15 and 15
       at tt, 15 and 15 at ss -20 C, 23 and 22 at ff 100 C (doc/calibration.rst).
   * - C2
     - At ss the summer's tails kept about 0.08 V at 1.71 V and -20 C under a
       pair whose gates sat at the OTA's 0.9 V output common mode, so they
       sat in triode, Gsum doubled and the drive bound fell to about 2.3 k2.
     - blocks gain at ss, costs range margin
     - The pair takes 0.68 of the integrator outputs through res_high_po
       dividers, its drains fold into cascoded sinks near 0.3 V, and the
       tails carry 18 uA (doc/failures/summer_drive_bound.md).
     - summer_dc (rows summer_tail_margin, at least 50 mV, and
       summer_drive_bound, 3.8 to 4.2 k2, the window of
       doc/loop_coefficients.rst) at every corner and temperature: 147 to
       637 mV and 3.89 to 4.08 k2 on commit d05999b. adc_fixed closes its
       loop from an open loop at both -0.45 and +0.45 V. adc_cal at ss reads
       +0.64% (CI run of commit a4cf86b). The slip at tt on the drawn VCO
       that followed is C6.
   * - C3
     - The extracted ring ran at 0.66 of the schematic at code 16, tt,
       because of ring-node wiring (about -29%, couplings to the partner
       counting double), the master drawn as four w=4 fingers in another
       width bin (-9%) and drawn junctions (+2%). The first count of the
       search would have stayed below cal_ctrl's 180.
     - blocks vco_step extracted, vco_frequency and cal_time on the drawn VCO
     - Every fingered device is written as its fingers, N0 went from 34 to
       38, the node loads from w 2.07 to w 0.6 and the reference resistors
       from 108.8 to 92 um (doc/failures/vco_layout_node_loads.md). The vco
       cell has its layout key in the converter configuration, so every
       converter row runs on the extracted VCO.
     - signoff/vco.toml, row vco_step on the extracted VCO alone with its
       samplers' input stage as load, at tt, ss and ff; the converter
       configuration's vco_tune, vco_cal, startup, quant_sweep, adc_cal and
       adc_fixed on the extracted VCO. vco_step reads 1.40% to 1.97% over the
       nine points, the worst at tt -20 C (doc/vco_layout.rst).
   * - C4
     - The kit's MOS model is binned by width, so a device written as one
       wide instance and drawn as narrower fingers changes its current and
       its mirror ratios (9% in C3).
     - costs margin in every block drawn later
     - Every device of the VCO is written as the fingers that layout/vco.py
       draws (for example the master as w=4 m=4 mult=4). The summer's new
       devices are written as fingers of at most 5 um.
     - LVS of signoff/vco.toml with sizes matching finger for finger.
   * - C5
     - Three benches included the kit's standard cells by this machine's
       path.
     - portability
     - The includes were removed. signoff supplies the kit's cells to every
       deck.
     - Every bench in the clean-clone CI run.
   * - C6
     - At tt on the drawn VCO a close whose first code was 8 wound the
       integrator to its rail, and the loop then slipped backwards without
       end (mean code 3.04 at -0.25 V). The VCO answered a tune step about
       10 ns late because nbias, fed at an eighth of the master current,
       settled with about 10 ns, and with that lag the NRZ DAC at code 0
       could not hold the phase against the summer's bound.
     - blocks gain, offset and the typical rows at tt
     - nbias is fed by eight ring-source copies into eight diodes, which
       cuts the delay to about 4 ns, and the RZ unit is 5 uA, so k0 is 0.40
       and damps the slip (doc/failures/top_cal_close_slip.md).
     - vco_tune (row vco_tune_delay, at most 6 ns) at every corner and
       temperature; scripts/slip_recovery.py for the loop with the lag;
       adc_fixed and adc_cal in the CI run.
   * - C7
     - The pair's HD3 at half its bound, -48 dBc at -6 dBFS, left transistors at 62.5 dB, the model at 68 dB.
     - blocks SNDR
     - Sense followers and shunts linearise it. The model takes its measured transfer.
     - adc_tone, model_sndr, summer_dc
   * - C8
     - One 1024-clock record read 65.35 dB at one tone phase; four phases average 62.86 dB, band-edge noise.
     - blocks row tone_sndr
     - adc_tone judges four phases' power mean. VCO's phase-dependent tune answer found, measured (vco_isf) and modelled; three attempts failed (vco_tune_delay twice, vco_step); halving it gained 0.8 dB.
     - adc_tone; doc/failures/tone_band_edge.md
   * - C9
     - In the search's loads code 0 ran at 9.388 MHz: the tune gates carried 58 uA, off the tune mirror's density. The summer's shunt-gate capacitors were ideal.
     - blocks row vco_span_low
     - Summer sources 56 uA a side; kit MIM capacitors.
     - vco_span_loaded; doc/failures/summer_tune_common_mode.md
