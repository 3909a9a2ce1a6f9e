Design review
=============

The plan was reviewed before design by reviewers who were given only the
requirements and the plan. Each finding below was shown by hand calculation or
by short runs of the ideal loop equations. A second set of cases (C1 to C3)
came from a later reading of the plan and the limits, and a third (D1 to D5)
from a review of the first transistor-level landing and its clean-clone run. The last column names the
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
     - Deck options of integ1_settle and integ1_offset, the tcltest cases of
       the settling measurement, and the tolerance table in the design notes
       (tt, one mismatch sample for the offset): the kept settings move each
       figure by under 2 % against the halved run.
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
       corner. integ1_settle_cm at slow_cold with the first integrator's
       vcmota moved by -0.1 V and +0.1 V gave 0.0025 % and 0.00097 % on the
       extracted first integrator (crossing table).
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
   * - D1
     - ota2 gave 56.2 to 59.0 dB of DC gain, under the 60 dB that the OTA
       gain row asks of both integrator OTAs.
     - high
     - Cascoded first-stage loads, 2 Mohm common-mode sense resistors, a
       longer pair and second stage, and a cascode bias that keeps the loads
       saturated at ff, 1.08 V and 125 C.
     - ota2_dc_gain row at every corner (62.3 dB or more at every crossing
       of the crossing table).
   * - D2
     - The first integrator's settling error at fast_hot was 0.0169 %, 85 %
       of the limit, from a slow tail that was not traced.
     - high
     - Traced to the output reset switches tying the OTA outputs to vcm
       against the common-mode loop, which pulled the vcm and vcmota lines
       away while rst was high. The reset now shorts outp to outn.
     - settling_error row at every corner on the extracted first integrator,
       and the ff, 1.08 V, 125 C crossing.
   * - D3
     - ota1's in-band noise, 11 to 14 uV white by the plan's formula, was over
       its 7.6 uV budget, which left the 78 dB SNDR row about 1.5 dB of
       margin before the model's other errors.
     - high
     - ota1_ac now prints the in-band noise with flicker and a project row
       holds it at 13.4 uV. Three sizing attempts failed it (pair flicker
       against summing-node capacitance, white noise set by the Miller
       capacitor), so the row stays open with its best figure.
     - ota1_noise row, open in the pending list (20.4 uV at fast_hot).
   * - D4
     - A clean-clone CI run took 62 to 89 of its 120 minutes, and the
       tolerance check of R2 had not been run.
     - medium
     - Tolerance study at tt, cheaper settings for integ1_settle and
       integ1_offset kept where the figure moved by under 5 % against the
       halved run, and the two modulator halves run side by side. The
       modulator configuration simulates ota1's extraction with its
       identical fingers folded into instances with m, which gives the same
       nominal figures with about a quarter fewer device evaluations (its
       offset spread under mismatch differs, as the design notes record).
     - The tolerance table in the design notes, and the CI time in the
       README.
   * - D5
     - The modulator benches reached their operating point only through
       ngspice's transient fallback, so a latch could start wherever that
       left it.
     - medium
     - Every modulator bench ramps its supply, reference and clock up from
       zero under rst and starts with uic.
     - modulator_dc, modulator_dc_neg and modulator_levels.
