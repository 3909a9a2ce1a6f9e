Design review
=============

The plan was reviewed before design by reviewers who were given only the
requirements and the plan. Each finding below was shown by hand calculation or
by short runs of the ideal loop equations. A second set of cases (C1 to C3)
came from a later reading of the plan and the limits, a third (D1 to D5)
from a review of the first transistor-level landing and its clean-clone run,
a fourth (D6 to D8) from a review of the drawn first integrator, M1 to M5
from a reading of the model's plan against the landed benches before the
model was built, T1 to T4 and P1 to P4 from a review of the built
specification and of the plan to draw the rest of the modulator, S1 to S5
from a review of the drawn second integrator and comparator, and P5 to P9
from a reading of the plan for the drawn top. The last
column names the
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
     - model_agreement row at every corner. The crossover is no longer the
       model's time constant: M1 below replaced it with the measured decay.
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
     - sndr row through model_sndr, and the model's tcltest case with a
       known white variance. The bandwidth is now the closed loop's own
       (D6).
   * - R7
     - Mismatch-free runs start with both integrators at exactly zero, so the
       first strobes resolve on round-off and a mid-rail decision half-enables
       both reference switches.
     - medium
     - rst forces the set-reset latch low, so the first DAC step is defined,
       and every modulator bench starts from reset.
     - modulator_dc and modulator_levels start from rst at every corner.
       The counter's reset test in Icarus (counter_reset row).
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
     - Superseded by M1: the measured small-step decay replaced a response
       built from the crossover and phase margin. model_agreement row.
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
     - ota1_noise row, open in the pending list; mended referral and four
       attempts in D6.
   * - D4
     - A clean-clone CI run took 62 to 89 of its 120 minutes, and the
       tolerance check of R2 had not been run.
     - medium
     - Tolerance study at tt, cheaper settings for integ1_settle and
       integ1_offset kept where the figure moved by under 5 % against the
       halved run, and the two modulator halves run side by side. The
       modulator configuration simulates ota1's extraction with its
       identical fingers folded into instances with m, which gives the same
       nominal figures with about a quarter fewer device evaluations. A seed
       gives ota1 other mismatch draws on the folded netlist, so its offset
       samples are other chips than on Magic's netlist (D7).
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
   * - D6
     - ota1_ac referred ota1's noise by (Cs1 + Cp)/Cs1, about 1.55, the factor
       of a sampled amplifier output. In the integrator only Cs1 and its
       switched right-plate parasitic carry summing-node charge to the next
       clock: a 1 mV source in series with ota1's input moved integ1_offset
       by 1.09 mV (tt, sample 1, commit 785cf55).
     - high
     - ota1_ac measures (Cs1 + Crp)/Cs1 on three clocked copies of the drawn
       sc1 (1.105 to 1.123), and integrates the closed phi2 loop's own noise
       bandwidth on Cs1's right plate (1.32 to 1.36 times (pi/2) fc). The row
       was run again, and a fourth sizing (180/2 um pair, 2.4 pF) met it but
       rang after slewing, so it did not land.
     - ota1_noise row (pending, 15.67 uV at fast_hot), tcltest cases of the
       referral and the bandwidth on ideal circuits tied to the bench's own
       lines, and the series-source run in the design notes.
   * - D7
     - The notes said that folding ota1's fingers shrinks the offset spread,
       from two 30-sample integ1_offset sets (sigma 0.35 and 0.63 mV), while
       200 seeds of ota1 alone gave 0.458 and 0.439 mV.
     - low
     - The two 30-sample sets are different chips: ngspice draws mismatch in
       netlist order, so for a seed sc1 takes the same draws on both
       netlists and ota1 other ones. A bench that gives ota1 alone its
       integ1_offset draws reproduces both sigmas from seeds 1 to 30 (0.319
       and 0.570 mV, times 1.10) and gives 0.440 and 0.443 mV over 200 seeds.
       The texts now say so.
     - ``make offset-folding`` (ota1_offset and ota1_offset_integ1, 200
       samples on each netlist), and the runs in the design notes.
   * - D8
     - The extracted first integrator overshoots after slewing (23.9 mV at
       54 ns at tt), so the settling law, which approaches from below, missed
       the circuit by more than 25 % where the model is compared.
     - high
     - Cause: the class-A second stage pulls each output down fast but up
       only on its fixed current, so one side slews alone and the output
       common mode swings by -140 and +80 mV. The common-mode loop answers
       through the pair's tail while the pair is unbalanced and pushes the
       differential output past its final value. An ideal output
       common-mode clamp or twice the second-stage source current removed
       it on the bench, but the latter costs 109 uW against the 83 uW left
       under the power row. The model takes the post-slew response that
       ota1_loop fits on a full-scale step, on a copy with the drawn sc1.
     - model_agreement row (4.6, 6.7 and 22.7 % at tt, slow_cold and
       fast_hot), ota1_loop's slewed_tau_ns and slewed_intercept, tcltest
       cases of the post-slew branch with hand values.
   * - M1
     - ota1_loop's phase margin of 89 to 92 degrees names no second pole, so
       a settling time constant built from it is wrong by 16 % at fast_hot.
     - high
     - ota1_loop fits the decay of a 20 mV left-plate step from 1e-2 to 1e-4
       of the step, switches included, and the model uses that decay with
       its intercept and adds no R Cs1.
     - decay_tau_ns and decay_intercept of ota1_loop, the step measurement's
       tcltest cases, model_agreement row.
   * - M2
     - slew_v_per_us was a 20-80 % mean slope, tail included, and the model
       slewed only the packet, not the wrong-way kick.
     - high
     - slew_v_per_us is the largest slope toward the final value after the
       kick has turned, and kick_share the kick as a share of the left-plate
       step. The model slews from the kicked output.
     - tcltest cases on a ramp followed by an exponential, the hand values
       of the law's branches in the model tests, model_agreement row.
   * - M3
     - The circuit moves charge only from the DAC phase's rise to phi2's
       fall, so a model run over the nominal cut overstates the time.
     - medium
     - Each model point integrates from dn or dp rising to phi2 falling as
       measured in the same run.
     - model_agreement, measure/agreement.tcl and its tcltest cases.
   * - M4
     - At fast_hot the error at a late cut lies under the circuit's slow
       drift, and the full phase is drift only.
     - medium
     - Cuts chosen from the model's prediction for 1e-2 to 1e-4 of the step;
       a point counts only above 30 times the long-phase drift; the full
       phase is printed as left out with its drift.
     - model_agreement, which prints each cut and the left-out full phase.
   * - M5
     - A quarter-area pair or Cs1 at half its units costs too little SNDR to
       be caught surely.
     - medium
     - The planted fault draws the input pair 0.2 um long instead of 2 um in
       schematic and layout alike, about tenfold flicker power and, by hand
       from the tt figures, 3.4 dB of SNDR.
     - The fault's entry on the sndr row: on a patched copy model_sndr gave
       77.6, 78.6 and 76.3 dB at tt, slow_cold and fast_hot (80.2, 81.5 and
       79.7 dB without it).
   * - T1
     - integ1_offset ran in test mode with both inputs at vdd/2, the level of
       vcm, so an input switch left on in test mode would move no figure.
     - medium
     - integ1_offset drives +0.3 V and -0.3 V about vdd/2 while test is
       high, so the offset row holds only if test mode shuts the input out.
     - offset row. At tt, mismatch samples 1 and 2 gave 0.4567 and
       -0.1087 mV with the full-scale input (`signoff sim`, commit ecf1ce2).
   * - T2
     - The stretch row was printed as unmet without its cause.
     - low
     - The README and the datasheet give the model's quantization-only SNDR
       and the ideal loop's, which leave no room for thermal noise under
       84 dB at OSR 128.
     - Text, with quantization_sndr_db of model_sndr from the clean-clone
       run. The 4 kHz band that would reach 84 dB is not built.
   * - T3
     - make sim stopped with "couldn't execute gnuplot" on a fresh machine
       after printing the SNDR.
     - medium
     - make sim's picture step names the SNDR and the spectrum file and
       draws nothing where gnuplot is missing. The README's set-up installs
       gnuplot-nox for the pictures.
     - tcltest cases sim_plot-1 to sim_plot-3, which run the picture step
       with a PATH that holds tclsh alone, on a good run folder, one without
       its spectrum and one with a garbled SNDR line.
   * - T4
     - CI's simulations took about 684 core-minutes and 91 minutes of wall
       time on one machine, with every further drawn leaf to come.
     - high
     - The time-step collapse at reltol 1e-3 traced (no cause in the
       circuit; the kit's compiled models carry no Newton limiting), solver
       settings kept, the offset samples cut from 32 to 8 drift clocks with
       a recorded comparison, and the cost of each bench in the README.
     - The README's CI cost table, built from the run folders of the
       clean-clone run, and the design notes on the collapse and the offset
       record.
   * - P1
     - The plan's area aims lay below the blocks' own devices.
     - high
     - Aims set from counted devices: ota2 20,000, sc2 23,000, integ2 45,000
       and comparator 2,000 um2.
     - Each layout script prints its area, and the README gives it beside
       the aim.
   * - P2
     - A drawn assembly never enters the models configuration, which lists
       leaf cells only, so the modulator rows would run without its wiring.
     - high
     - integ2's assembly wiring enters the modulator rows as lumped loads
       read back from its extraction (20 fF on each output, 7 fF on vcm), as
       integ1's does. integ2's own configuration has one short row.
     - spice/vigrel.spice and signoff/integ2.toml. The 4 fF that integ2 adds
       on each summing node is not lumped, about 1 % of that node's
       capacitance.
   * - P3
     - A chopped ota1 cannot be shown by .noise, and chopping disarms the
       planted model fault.
     - high
     - Recorded for the chopped first OTA.
     - Not covered yet: the chopper is not built.
   * - P4
     - sc2's schematic held single capacitors, which an array of units
       cannot match in LVS.
     - medium
     - sc2.sch entered again as 3, 2 and 12 units a side, with ota2_loop,
       ota2_ac and modulator_dc rerun at tt before it was drawn. By the
       kit's model the units change Cs2 and Cr2 by under 0.1 %; the
       2 to 4 % of the finding is netgen's area and perimeter comparison.
     - sc2's LVS, and the modulator rows on the drawn sc2.
   * - S1
     - integ2's slow tail is ota2's common-mode sense: two 2 Mohm rppd
       chains, a distributed line of about 74 ns that the schematic's single
       devices hide (0.0033 % on the schematic, 0.0305 % extracted).
     - high
     - Sense cut to 1.1 Mohm a side and entered as four equal sections in
       the schematic; every long rppd in the schematics is entered as the
       sections the layout draws. ota1's chain was checked the same way and
       leaves no tail.
     - integ2_block_settling on the sectioned schematic and on the
       extraction (0.0020 % at tt); ota2_block_cm_settling, the common-mode
       step, with its picture.
   * - S2
     - integ2_block's error is relative to its own long phase, so a wrong
       a2 or b passes.
     - medium
     - integ2_block prints both packets and holds a2 and a2 b, taken from
       their sum and difference, within 1 %.
     - integ2_block_a2 and integ2_block_a2b.
   * - S3
     - ota2's loop benches lacked about 200 fF a side of integ2's extracted
       output wiring.
     - medium
     - ota2_loop and ota2_block_loop load each output with 165.7 fF and
       47.9 fF between the outputs, from integ2's extraction.
     - ota2_phase_margin and ota2_block_phase_margin.
   * - S4
     - sc2_sample drove v1 from 1 kohm, and its limit did not count from
       the clock generator's phase.
     - low
     - v1 is held by ota1 across Ci1; the row asks for 1e-4 within 230 ns,
       from phi1's 235 ns at slow_cold less the delayed phase. The time to
       1e-5 (up to 295 ns) is printed. Five mismatch samples at slow_cold
       were run outside CI.
     - sc2_sample_settling; design notes.
   * - S5
     - The comparator benches understated kickback, and the wired
       schematic lost its inner net names.
     - low
     - comparator_block drives its inputs as integ2's outputs hold in phi1
       (0.46 pF behind about 5 kohm, and 0.25 pF of wiring) and prints the
       kickback (33 mV at tt); the names xa, xb, tail, sa, sb, da, db, y_t,
       y_s and yb_s are back as wire labels.
     - comparator_block rows; comparator's LVS.
   * - P5
     - With folded chains and klu, CI was estimated at about 225
       core-minutes, no margin on two cores.
     - high
     - Measured profile of a 14.5-clock run: folding saves nothing, klu 15 %
       and trtol 10 another 9 %; klu and trtol 10 adopted after whole-length
       runs at every corner of their rows.
     - CI cost table in the README.
   * - P6
     - A switched-capacitor common-mode feedback cannot be benched by .op and
       .ac.
     - medium
     - Not used; a shorter continuous-time sense instead.
     - ota2_dc_gain, ota2_cm_phase_margin, integ2_block rows.
   * - P7
     - A bias column beside the line of integ1, integ2 and the comparator
       takes the macro to 0.34 mm2.
     - low
     - The bias goes in the space beside integ1 that integ2 and the
       comparator leave.
     - Area printed by the top's script: 685.3 x 429.2 um, 0.294 mm2.
   * - P8
     - spice/vigrel.spice held ideal capacitors, which the top's LVS
       refuses.
     - low
     - spice/vigrel.spice holds kit devices only; the estimated wiring and
       the wrapper vigrel_wired that the benches run are in
       spice/vigrel_wired.spice.
     - LVS of the top in signoff/vigrel_top.toml, and its planted
       vcm and vcmota exchange.
   * - P9
     - A chain in two sections overstates the line's slowest time constant
       by 23 %.
     - low
     - At least four equal sections in every schematic, and the extracted
       chains of eight segments or more folded into four in the reduced
       netlists.
     - integ2_block on the sectioned schematic and on the extraction;
       tcltests reduce-4.1 to reduce-4.7.
