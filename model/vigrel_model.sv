`timescale 1ns / 1fs

// Real-number model of the Vigrel modulator. Settling of the first
// integrator follows "Modeling Settling Noises and Distortions for
// Single-Loop Sigma-Delta Modulators", section 3.1, equations 3.6 to 3.8.

package vigrel_settling;

  // Remaining error of integrator 1's differential output after integrating
  // for t seconds: final value minus value reached, with the sign of step
  // while the output undershoots. The linear branch is the measured
  // small-step decay, intercept * step * exp(-t / tau), which already holds
  // the kick of a small step. A slewing output starts from the kicked value,
  // kick * lp_step the wrong way, and slews at slew (V/s) until its linear
  // slope falls below the slew rate. tau = 0 settles at once.
  function automatic real integ1_law(real step, real lp_step, real t, real tau,
                                     real intercept, real slew, real kick);
    real start;
    real size;
    real sign;
    real knee;

    if (tau <= 0.0)
      return 0.0;
    start = step - kick * lp_step;
    sign = start < 0.0 ? -1.0 : 1.0;
    size = sign * start;
    knee = slew * tau;

    // linear settling
    if (size <= knee)
      return intercept * step * $exp(-t / tau);

    // full slewing
    if (t < size / slew - tau)
      return start - sign * slew * t;

    // partial slewing
    return sign * knee * $exp(size / knee - 1.0 - t / tau);
  endfunction

  // After slewing, ota1's output overshoots: the common mode that the
  // single-sided slew pulls away returns through the tail of the input pair
  // and moves the differential output. ota1_loop fits that response on a
  // full-scale packet (left-plate step full_lp_step) as
  // slewed_intercept * step * exp(-t / slewed_tau). A packet takes it in
  // proportion to its left-plate step and the law for the rest.
  // slewed_tau = 0 leaves the law alone.
  function automatic real integ1_error(real step, real lp_step, real t, real tau,
                                       real intercept, real slew, real kick,
                                       real slewed_tau = 0.0, real slewed_intercept = 0.0,
                                       real full_lp_step = 1.2);
    real law;
    real share;

    law = integ1_law(step, lp_step, t, tau, intercept, slew, kick);
    if (slewed_tau <= 0.0 || full_lp_step <= 0.0)
      return law;
    share = (lp_step < 0.0 ? -lp_step : lp_step) / full_lp_step;
    if (share > 1.0)
      share = 1.0;
    return (1.0 - share) * law + share * slewed_intercept * step * $exp(-t / slewed_tau);
  endfunction

endpackage

module vigrel_model #(
  // loop coefficients: Cs1/Ci1, Cs2/Ci2 and Cr2/Cs2
  parameter real A1 = 1.0 / 3.0,
  parameter real A2 = 0.25,
  parameter real B = 2.0 / 3.0,

  // ota DC gains (dB) and the integrators' capacitors (F) for kT/C
  parameter real GAIN1_DB = 1000.0,
  parameter real GAIN2_DB = 1000.0,
  parameter real CS1 = 1.5e-12,
  parameter real CS2 = 0.3e-12,
  parameter real CR2 = 0.2e-12,
  parameter real CI2 = 1.2e-12,
  parameter real TEMP_C = -273.15,

  // integrator 1 settling: decay (s), intercept, slew rate (V/s), kick
  // share, and the part of the low clock phase that moves no charge (s)
  parameter real TAU1 = 0.0,
  parameter real INTERCEPT1 = 1.0,
  parameter real SLEW1 = 1.0e30,
  parameter real KICK1 = 0.0,
  parameter real PHASE_LOSS = 0.0,

  // post-slew response of a full-scale packet: decay (s) and intercept
  parameter real SLEWED_TAU1 = 0.0,
  parameter real SLEWED_INTERCEPT1 = 0.0,

  // ota1 input noise: white density (V/sqrt(Hz)), flicker density at
  // 1 kHz (V/sqrt(Hz), white removed), noise bandwidth of the closed phi2
  // loop (Hz), referral
  parameter real WHITE1 = 0.0,
  parameter real FLICKER1 = 0.0,
  parameter real NOISE_BW1 = 0.0,
  parameter real REFERRAL1 = 1.0,

  // input-referred offset of integrator 1 (V)
  parameter real OFFSET_V = 0.0,
  parameter integer SEED = 1
) (
  input real vinp,
  input real vinn,
  input real vrefp,
  input real vrefn,
  input logic clk,
  input logic rst,
  input logic test,
  output logic bit_out
);
  import vigrel_settling::*;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979323846;
  localparam integer POLES = 11;

  real v1;
  real v2;
  real sample;
  logic y;
  logic running;
  logic flicker_started;
  realtime last_rise;
  realtime period;

  // input-referred parts of each sample, kept for the testbench
  real ktc_part;
  real white_part;
  real flicker_part;
  real settling_part;

  real leak1;
  real gain1;
  real leak2;
  real gain2;
  real ktc1_sigma;
  real ktc2_sigma;
  real white_sigma;
  real flicker_alpha[POLES];
  real flicker_beta[POLES];
  real flicker_state[POLES];
  integer seed_ktc;
  integer seed_white;
  integer seed_flicker;
  integer seed_second;

  // one seed for each source: kT/C of Cs1, ota1 white, ota1 flicker and
  // integrator 2
  function automatic bit [63:0] splitmix(bit [63:0] value);
    value = value + 64'h9E3779B97F4A7C15;
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
  endfunction

  // The standard's $dist_normal runs natively in Icarus and Verilator, and
  // gives the same sequence in both. A deviation of 2^20 leaves a
  // resolution of 1e-6 sigma.
  function real gauss(integer source);
    integer value;
    case (source)
      0: value = $dist_normal(seed_ktc, 0, 1048576);
      1: value = $dist_normal(seed_white, 0, 1048576);
      2: value = $dist_normal(seed_flicker, 0, 1048576);
      default: value = $dist_normal(seed_second, 0, 1048576);
    endcase
    return value / 1048576.0;
  endfunction

  function automatic bit bad(real value);
    return value != value || value > 1.0e300 || value < -1.0e300;
  endfunction

  // parameter checks
  initial begin
    if (bad(A1) || A1 <= 0.0 || A1 > 1.0) $fatal(1, "A1 = %g is outside 0 to 1", A1);
    if (bad(A2) || A2 <= 0.0 || A2 > 1.0) $fatal(1, "A2 = %g is outside 0 to 1", A2);
    if (bad(B) || B <= 0.0 || B > 2.0) $fatal(1, "B = %g is outside 0 to 2", B);
    if (bad(GAIN1_DB) || GAIN1_DB < 20.0) $fatal(1, "GAIN1_DB = %g is below 20 dB", GAIN1_DB);
    if (bad(GAIN2_DB) || GAIN2_DB < 20.0) $fatal(1, "GAIN2_DB = %g is below 20 dB", GAIN2_DB);
    if (bad(CS1) || CS1 <= 0.0 || CS1 > 1.0e-9) $fatal(1, "CS1 = %g F is not a capacitance", CS1);
    if (bad(CS2) || CS2 <= 0.0 || CS2 > 1.0e-9) $fatal(1, "CS2 = %g F is not a capacitance", CS2);
    if (bad(CR2) || CR2 <= 0.0 || CR2 > 1.0e-9) $fatal(1, "CR2 = %g F is not a capacitance", CR2);
    if (bad(CI2) || CI2 <= 0.0 || CI2 > 1.0e-9) $fatal(1, "CI2 = %g F is not a capacitance", CI2);
    if (bad(TEMP_C) || TEMP_C < -273.15 || TEMP_C > 300.0) $fatal(1, "TEMP_C = %g is not a temperature", TEMP_C);
    if (bad(TAU1) || TAU1 < 0.0 || TAU1 > 1.0e-6) $fatal(1, "TAU1 = %g s is outside 0 to 1 us", TAU1);
    if (bad(INTERCEPT1) || INTERCEPT1 < -1.0e6 || INTERCEPT1 > 1.0e6) $fatal(1, "INTERCEPT1 = %g is outside +-1e6", INTERCEPT1);
    if (bad(SLEW1) || SLEW1 < 1.0e5) $fatal(1, "SLEW1 = %g V/s is below 0.1 V/us", SLEW1);
    if (bad(KICK1) || KICK1 < 0.0 || KICK1 > 1.0) $fatal(1, "KICK1 = %g is outside 0 to 1", KICK1);
    if (bad(SLEWED_TAU1) || SLEWED_TAU1 < 0.0 || SLEWED_TAU1 > 1.0e-6) $fatal(1, "SLEWED_TAU1 = %g s is outside 0 to 1 us", SLEWED_TAU1);
    if (bad(SLEWED_INTERCEPT1) || SLEWED_INTERCEPT1 < -1.0e6 || SLEWED_INTERCEPT1 > 1.0e6) $fatal(1, "SLEWED_INTERCEPT1 = %g is outside +-1e6", SLEWED_INTERCEPT1);
    if (bad(PHASE_LOSS) || PHASE_LOSS < 0.0 || PHASE_LOSS > 1.0e-7) $fatal(1, "PHASE_LOSS = %g s is outside 0 to 100 ns", PHASE_LOSS);
    if (bad(WHITE1) || WHITE1 < 0.0 || WHITE1 > 1.0e-5) $fatal(1, "WHITE1 = %g V/sqrt(Hz) is not a density", WHITE1);
    if (bad(FLICKER1) || FLICKER1 < 0.0 || FLICKER1 > 1.0e-5) $fatal(1, "FLICKER1 = %g V/sqrt(Hz) is not a density", FLICKER1);
    if (bad(NOISE_BW1) || NOISE_BW1 < 0.0 || NOISE_BW1 > 1.0e10) $fatal(1, "NOISE_BW1 = %g Hz is not a bandwidth", NOISE_BW1);
    if (WHITE1 > 0.0 && NOISE_BW1 <= 0.0) $fatal(1, "WHITE1 needs NOISE_BW1");
    if (bad(REFERRAL1) || REFERRAL1 < 1.0 || REFERRAL1 > 10.0) $fatal(1, "REFERRAL1 = %g is outside 1 to 10", REFERRAL1);
    if (bad(OFFSET_V) || OFFSET_V < -0.1 || OFFSET_V > 0.1) $fatal(1, "OFFSET_V = %g V is outside +-0.1 V", OFFSET_V);
  end

  // finite gain as leakage, Boser-Wooley form
  initial begin : leakage
    real inverse;
    inverse = 10.0 ** (-GAIN1_DB / 20.0);
    leak1 = (1.0 + inverse) / (1.0 + (1.0 + A1) * inverse);
    gain1 = A1 / (1.0 + (1.0 + A1) * inverse);
    inverse = 10.0 ** (-GAIN2_DB / 20.0);
    leak2 = (1.0 + inverse) / (1.0 + (1.0 + A2 * (1.0 + B)) * inverse);
    gain2 = A2 / (1.0 + (1.0 + A2 * (1.0 + B)) * inverse);
  end

  // noise scales
  initial begin : scales
    real kt;
    kt = BOLTZMANN * (TEMP_C + 273.15);
    ktc1_sigma = $sqrt(4.0 * kt / CS1);
    ktc2_sigma = $sqrt(4.0 * kt * (CS2 + CR2)) / CI2;
    white_sigma = REFERRAL1 * WHITE1 * $sqrt(NOISE_BW1);
    seed_ktc = 32'(splitmix(64'(SEED) * 4));
    seed_white = 32'(splitmix(64'(SEED) * 4 + 1));
    seed_flicker = 32'(splitmix(64'(SEED) * 4 + 2));
    seed_second = 32'(splitmix(64'(SEED) * 4 + 3));
  end

  // The flicker density K/f is a sum of one-pole lowpass processes, two
  // poles a decade from 1 Hz to 100 kHz, each weighted 1/f_k. The sum stays
  // within 0.15 dB of K/f from 10 Hz to 10 kHz. The poles are set from the
  // first measured clock period.
  task automatic start_flicker(real clock);
    real share;
    real corner;
    real density;
    share = 2.0 * $ln(10.0) / 2.0 / PI;
    for (int k = 0; k < POLES; k++) begin
      corner = 10.0 ** (k / 2.0);
      density = share * 1.0e3 * (REFERRAL1 * FLICKER1) ** 2 / corner;
      flicker_alpha[k] = $exp(-2.0 * PI * corner * clock);
      flicker_beta[k] = (1.0 - flicker_alpha[k]) * $sqrt(density / (2.0 * clock));
      flicker_state[k] = gauss(2) * flicker_beta[k] / $sqrt(1.0 - flicker_alpha[k] ** 2);
    end
  endtask

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    y = 1'b0;
    bit_out = 1'b0;
    running = 1'b0;
    flicker_started = 1'b0;
    period = 0;
    last_rise = 0;
    ktc_part = 0.0;
    white_part = 0.0;
    flicker_part = 0.0;
    settling_part = 0.0;
  end

  // strobe at the rising edge of phi1
  always @(posedge clk) begin
    if (last_rise > 0)
      period = $realtime - last_rise;
    last_rise = $realtime;
    if (rst) begin
      v1 = 0.0;
      v2 = 0.0;
      y = 1'b0;
      running = 1'b0;
    end else begin
      y = v2 > 0.0;
      running = 1'b1;
    end
    bit_out <= #5 y;
  end

  // Cs1 holds the input, or vcm in test mode, when phi1 ends; then both
  // integrators take their packets in phi2
  always @(negedge clk) begin : phi2
    real clock;
    real flicker;
    real reference;
    real lp_step;
    real target;
    real error;
    real window;

    if (running) begin
      if (period <= 0)
        $fatal(1, "phi2 before a full clock period was seen");
      clock = period * 1.0e-9;
      window = clock - ($realtime - last_rise) * 1.0e-9 - PHASE_LOSS;
      if (window <= 0.0)
        $fatal(1, "phi2 window of %g s is not positive", window);

      // input-referred noise of this sample
      if (FLICKER1 > 0.0 && !flicker_started) begin
        start_flicker(clock);
        flicker_started = 1'b1;
      end
      flicker = 0.0;
      if (flicker_started)
        for (int k = 0; k < POLES; k++) begin
          flicker_state[k] = flicker_alpha[k] * flicker_state[k] + flicker_beta[k] * gauss(2);
          flicker = flicker + flicker_state[k];
        end
      ktc_part = ktc1_sigma > 0.0 ? ktc1_sigma * gauss(0) : 0.0;
      white_part = white_sigma > 0.0 ? white_sigma * gauss(1) : 0.0;
      flicker_part = flicker;
      sample = (test ? 0.0 : vinp - vinn) + ktc_part + white_part + flicker_part + OFFSET_V;

      // integrator 2 takes v1 as integrator 1 held it in phi1
      reference = (y ? 1.0 : -1.0) * (vrefp - vrefn);
      v2 = leak2 * v2 + gain2 * (v1 - B * reference) + ktc2_sigma * gauss(3);

      lp_step = reference - sample;
      target = leak1 * v1 + gain1 * (sample - reference);
      error = integ1_error(target - v1, lp_step, window, TAU1, INTERCEPT1, SLEW1, KICK1,
                           SLEWED_TAU1, SLEWED_INTERCEPT1, 2.0 * (vrefp - vrefn));
      settling_part = -error / gain1;
      v1 = target - error;
    end
  end

endmodule
