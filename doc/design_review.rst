Design review
=============

The plan was reviewed before design work by reading and hand calculation
against the specification, with a small discrete-time model of the loop. A
second reading of the plan added the cases S1 to S5. Each row gives the failing
case, its severity, the fix and the test or run that covers it. A test marked
pending is not built yet and stands in signoff/pending.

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
       adc_fixed shows the loop settling. model_sndr is pending.
   * - R2
     - Comparing each phase only with its complement gives five levels, with
       the units switching in fixed pairs and HD2 near -70 dBc.
     - blocks SNDR
     - Four samplers compare a phase with the next phase's complement:
       sixteen thresholds and nine levels.
     - adc_fixed counts each level (rows levels_0 to levels_8). Thresholds
       in the model are pending with the model.
   * - R3
     - The XOR detector folds past 180 degrees. Overshoot at +0.25 V with
       the loop gains 26 to 42% high at ff folds the detector.
     - blocks gain, offset, SNDR at ff
     - Nine levels, and coefficients chosen so that the phase error stays
       inside the detector with every coefficient moved by 30%.
     - scripts/loop_coefficients.py (peak phase error, DC to 0.3 V and the
       tone). adc_cal at ff. The model sweep is pending.
   * - R4
     - The tune input swings widely (4 to 20 MHz from clock to clock), and an
       unstarved keeper can latch a ring at 30% current.
     - blocks VCO and headroom
     - The tune inputs must move the VCO monotonically from 0.3 to 1.7 of
       12.5 MHz, the keepers are starved, and the coefficient search keeps the
       tune demand within that range.
     - vco_tune prints the tune-range ends and monotonicity at every corner
       in CI. In the signoff run of commit dc24caf the ring stops at the low
       end (ratio 0) at all nine points and reaches 1.66 to 1.88 at the high
       end, monotonic except at tt -20 C. Still open.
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
       (7.70 MHz or more) in the signoff run of commit dc24caf. The frozen
       and stuck-bit logic tests are pending with logic_bench.
   * - R6
     - At a corner 1.20 times fast the step at the calibrated code exceeds 2%.
     - costs margin
     - The speed spread at a fixed code is held to 0.80 to 1.18 of typical,
       and the count resolves 0.4%.
     - vco_tune (row vco_step) and vco_cal at every corner and temperature,
       in CI. At code 16 the ring runs at 0.76 to 1.31 of
       typical over the nine points, and vco_step exceeds 2% at five of them
       (commit dc24caf), so this finding is still open.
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
     - model_match, pending.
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
     - `make time-ss` and doc/run_times.rst (whole signoff run of commit
       dc24caf: 99 minutes of spec check, about 600 CPU-minutes, still past
       the 360 ceiling, so the finding stays open).
   * - R10
     - Unshaped main-DAC units at 0.2% sigma take most of the SNDR margin.
     - costs margin
     - The unit is designed for a sigma near 0.1%.
     - dac_mc (row dac_sigma). HD2 and HD3 from the model are pending.
   * - S1
     - After an overload (or when the loop first closes at a random phase),
       the clipped integrator drive exceeds the NRZ minor DAC's full output
       (4 k2), so no code can stop the VCO and the loop slips for ever with a
       mean code near 4. Seen in the first closed-loop run at tt.
     - blocks gain and offset
     - The summing resistors became a degenerated PMOS pair (cell summer)
       whose tail bounds the drive at 20 uA, 3.2 k2, from the same bias units
       as the minor DAC.
     - scripts/loop_coefficients.py (starts that never lock, against the
       bound); adc_fixed closes the loop at an arbitrary phase and locks. A
       transistor run that overloads and returns to 0.25 V is pending.
   * - S2
     - The DAC pulse asymmetry error scales with 4 - abs(code - 4), not as a
       fixed offset, and at -6 dBFS puts a 200 kHz harmonic far above the
       noise budget while the offset row still passes.
     - blocks SNDR
     - The asymmetry budget is 0.3 mV at zero input, and the model must apply
       each unit's measured rise and fall charge errors per transition.
     - Pending with the model (model_sndr).
   * - S3
     - An interpolating sampler that compares ph[k] with the complement of
       ph[k+1] sees two signals at the same rail, so offset decides and an
       NMOS latch with both inputs low cannot decide. Seen in the quantizer's
       first functional run (thresholds wandering from 22.8 to 26.2 degrees).
     - blocks SNDR
     - Each interpolating sampler compares the averages of ph[k], ph[k+1] and
       of ph[k+4], ph[k+5], which cross at 0.9 V midway. The VCO keeps its
       output edges as slow as the phase step.
     - adc_fixed (rows levels_0 to levels_8). The sixteen thresholds with
       mismatch, passed to the model, are pending with the model.
   * - S4
     - During the search the input current flows through the closed reset
       switches, and the integrator's output offset shifts the VCO by several
       percent, which the search absorbs.
     - costs vco_frequency margin
     - The summer shorts its two inputs while loop_en is low, so the
       integrator's output offset never reaches the tune nodes.
     - adc_cal searches with -0.25 V at the input. A search with the
       integrator at -0.5 and +0.5 V that reports the frequency is pending.
   * - S5
     - Nothing drove the VCO enable, and a search started before the bias
       settled could keep wrong early bits.
     - blocks vco_frequency
     - The top level drives the VCO enable from rst_n through a kit buffer.
       rst_n must stay low for 5 us after the supply is in range.
     - adc_cal and vco_cal ramp the supply from zero and release rst_n only
       0.3 us after the ramp, which is harder than the rule. startup releases
       the enable 5 us after a 2 us ramp, at every corner in CI.
