Design review
=============

The plan was reviewed before design by reviewers who were given only the
requirements and the plan. Each finding below was shown by hand calculation or
by short runs of the ideal loop equations. A second set of cases (C1 to C3)
came from a later reading of the plan and the limits. The last column names the
test or run that now covers the case, or says plainly that nothing covers it
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's settling time constant used the open-loop GBW of the Miller
       OTA, leaving out the feedback factor, so its end-of-phase error was 50
       to 600 times too small at the slow corner.
     - high
     - The model takes the phi2 loop crossover and slew rate from ota1_loop
       and adds the switch resistance term. Phase margin of 70 degrees or more
       at tt.
     - Not covered yet. The model and the model_agreement row are not built
       and stand in the pending list. ota1_loop prints crossover_mhz and
       slew_v_per_us for it.
   * - R2
     - The settling target, the 0.02 % limit and the per-clock offset step all
       lie below what the default ngspice tolerances resolve.
     - high
     - integ1_settle and integ1_offset run with reltol 1e-6, vntol 1 nV,
       chgtol 1e-20 and a bounded step. The settling measurement is tested on
       an RC step with a known exp(-10.8) error.
     - Deck options of integ1_settle and integ1_offset, and the tcltest
       cases of the settling measurement. The check that halving the
       tolerances moves each figure by under 5 % has not been run.
   * - R3
     - A transistor-level sine long enough for an SNDR reading takes hours,
       far beyond the CI time.
     - high
     - The typical-only transistor row is the DC transfer at five levels. The
       spectrum is a make target with recorded results.
     - conversion_typical row (modulator_levels). The spectrum target has not
       been run.
   * - R4
     - At 1.08 V, -40 C, ss, with the summing nodes at the top of their range,
       the PMOS stack pushed the tail into triode.
     - high
     - vcm_ota near 0.22 vdd, the input pair in its own n-well tied to its
       source, a tail with 0.1 V of saturation voltage.
     - ota1_ac prints gain and GBW at vcm_ota - 0.1 V and + 0.1 V at every
       corner. The settling run with 0.1 V of common-mode offset at
       slow_cold has not been run.
   * - R5
     - The 256-sample mean of the ideal loop errs by up to 0.0115, so the
       planned circuit share could push the half-scale rows out.
     - medium
     - Circuit errors are budgeted at 0.008 (4.8 mV at the input).
     - bitstream_half_scale and bitstream_negative_half_scale rows.
   * - R6
     - Injecting the OTA noise density as baseband noise misses the folding of
       the loop noise bandwidth, so the model would show a fifth of the
       real noise.
     - medium
     - OTA thermal noise enters the model as a per-sample variance from the
       density and the loop crossover.
     - Not covered yet. The model is not built and stands in the pending list.
   * - R7
     - Mismatch-free runs start with both integrators at exactly zero, so the
       first strobes resolve on round-off and a mid-rail decision half-enables
       both reference switches.
     - medium
     - rst forces the set-reset latch low, so the first DAC step is defined,
       and every modulator bench starts from reset.
     - modulator_dc and modulator_levels start from rst at every corner.
       The counter reset test is not built yet.
   * - R8
     - The offset row judges one fixed 30-sample draw, so an offset sigma of
       0.67 mV could flip it.
     - medium
     - Sigma budgeted at 0.55 mV, with an input pair of at least 60 um2 a
       device.
     - offset row (integ1_offset, 30 samples at tt).
   * - R9
     - At the start of phi2 the left-plate step kicks the output the wrong way,
       so OTA1 slews about 0.5 V.
     - medium
     - Slew rate of at least 20 V/us at the slow corner.
     - settling_error row at slow_cold, and slew_v_per_us of ota1_loop.
   * - C1
     - The constant-gm reference also rests at zero current. With a weak or
       miswired start-up branch at slow_cold, every mirror stays at leakage,
       and a row that times each current against its own final value then
       passes in well under 10 us while the chip powers up dead.
     - high
     - bias_startup takes its final values from an operating point seeded in
       the live state at the same corner, and also starts a second copy at
       full supply from the zero-current state. A current that never comes
       within 5 % of the live value prints the whole window, which misses the
       row. With the start-up device removed the figure is 30 us.
     - bias_startup row at every corner.
   * - C2
     - With 70 degrees of phase margin the closed-loop poles are complex, so
       a single-pole settling law disagrees with the circuit by far more than
       25 % at 60, 90 and 120 ns.
     - high
     - The model's linear settling must use the closed-loop two-pole response
       built from the crossover and phase margin that ota1_loop measures at
       the same corner.
     - Not covered yet. The rule stands with the model in the pending list.
   * - C3
     - Computed as a signed figure, an overshooting response (60 degrees of
       margin, 6 MHz crossover) reads -0.06 % and passes a 0.02 % maximum.
     - medium
     - settling_error_pct is the magnitude of the error.
     - settling_error row, and tcltest cases with an overshooting and an
       undershooting second-order step.
