Real-number model
=================

vigrel_model (model/vigrel_model.sv) is a real-valued SystemVerilog model of
the modulator and its test mode. It runs in Icarus Verilog 13 with
``-g2012``. It also lints and builds in Verilator 5, where the ideal loop
gives Icarus's bitstream bit for bit, but with noise the Verilator build
repeats one kT/C and one white draw on every clock, so only Icarus is used.
The
specification's SNDR row is judged on it, with parameters that the block
benches give at the same corner inside the model_sndr command bench.

Loop and timing
---------------

The model follows the Boser-Wooley loop as built, with a1 = Cs1/Ci1,
a2 = Cs2/Ci2 and b = Cr2/Cs2. The comparator is strobed at the rising edge of
clk (phi1), and bit_out follows 5 ns later. At the falling edge of clk, the
end of phi1, Cs1 holds the differential input, or zero in test mode, plus the
sampled noise and OFFSET_V. Integrator 2 then takes v1 as integrator 1 held it
in phi1, and integrator 1 takes its packet a1 (x - y Vref) less its settling
error. While rst is high at a rising edge, both integrators are held at zero
and y low, so the first DAC step after reset is defined.

Finite OTA gain A enters as leakage, with the pole (1 + 1/A)/(1 + (1 + a)/A)
and the gain a/(1 + (1 + a)/A), where a is the sampled capacitance over the
integrating one (a1 for integrator 1, a2 (1 + b) for integrator 2).

Settling of integrator 1
------------------------

The package vigrel_settling holds the settling error of integrator 1's
differential output. ``integ1_law`` follows "Modeling Settling Noises and
Distortions for Single-Loop Sigma-Delta Modulators", section 3.1, equations
3.6 to 3.8, with these changes:

* The linear branch is the decay that ota1_loop fits on a small left-plate
  step, intercept times step times exp(-t/tau), with the switches inside the
  measured decay.
* A slewing output starts from the kicked value. The left-plate step first
  throws the output kick times lp_step the wrong way, and the output then
  slews at the slew rate toward its final value.
* The branch is chosen from the kicked distance d. The output settles
  linearly while d is at most slew times tau. It slews fully while t is
  below d/slew - tau, and otherwise slews partially and then decays.

``integ1_error(step, lp_step, t, tau, intercept, slew, kick, slewed_tau,
slewed_intercept, full_lp_step)`` adds the post-slew response that ota1_loop
fits on a full-scale packet, blended in proportion to the packet's left-plate
step. With slewed_tau = 0 it returns the law alone. The integration time t of
each packet is the low half of the measured clock period less PHASE_LOSS,
which model_phases measures from the DAC steering's rise to phi2's fall.

Noise
-----

Every source draws from its own seed, derived from SEED, with the standard's
``$dist_normal``, which Icarus runs natively. All sources are referred to the modulator input.

.. list-table:: Noise sources
   :header-rows: 1

   * - Source
     - Variance of one sample
   * - kT/C of Cs1, both phases and both sides
     - 4 kT/Cs1 at the corner's temperature
   * - ota1 white noise
     - REFERRAL1² WHITE1² NOISE_BW1
   * - ota1 flicker noise
     - density REFERRAL1² FLICKER1² (1 kHz/f), from eleven one-pole processes two a decade from 1 Hz to 100 kHz
   * - kT/C of integrator 2, at v2
     - 4 kT (Cs2 + Cr2)/Ci2²

A white source of variance σ² puts σ²/128 in the 8 kHz band. The noise of a
clocked circuit from .noise is an estimate, because ngspice has no periodic
noise analysis.

Ports and parameters
--------------------

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input real
     - analog input (V)
   * - vrefp, vrefn
     - input real
     - reference (V), 0.6 V differential
   * - clk
     - input
     - 2.048 MHz clock, high in phi1
   * - rst
     - input
     - high holds both integrators at zero and y low
   * - test
     - input
     - high: Cs1 samples zero differential input
   * - bit_out
     - output
     - 1 when v2 > 0 at the strobe

Every parameter is a module parameter with an ideal default, and the
defaults give the ideal loop: no noise (0 K), infinite gain and speed. A
testbench sets them in the instance that its top writes. Parameters outside
their range stop the model with $fatal at time 0.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Taken from
   * - A1, A2, B
     -
     - 1/3, 1/4, 2/3
     - Cs1/Ci1, Cs2/Ci2, Cr2/Cs2 of sc1 and sc2 in the corner's netlist
   * - GAIN1_DB, GAIN2_DB
     - dB
     - 1000
     - dc_gain_db of ota1_ac and ota2_ac
   * - CS1, CS2, CR2, CI2
     - F
     - 1.5, 0.3, 0.2, 1.2 pF
     - cap_cmim of sc1 and sc2 with the corner's area term
   * - TEMP_C
     - C
     - -273.15
     - the corner
   * - TAU1, INTERCEPT1
     - s, 1
     - 0, 1
     - decay_tau_ns, decay_intercept of ota1_loop
   * - SLEW1, KICK1
     - V/s, 1
     - 1e30, 0
     - slew_v_per_us, kick_share of ota1_loop
   * - SLEWED_TAU1, SLEWED_INTERCEPT1
     - s, 1
     - 0, 0
     - slewed_tau_ns, slewed_intercept of ota1_loop
   * - PHASE_LOSS
     - s
     - 0
     - phase_loss_ns of model_phases
   * - WHITE1, FLICKER1
     - V/√Hz
     - 0, 0
     - noise_1m_nv, and noise_1k_nv with the white part removed, of ota1_ac
   * - NOISE_BW1, REFERRAL1
     - Hz, 1
     - 0, 1
     - noise_bw_mhz (the closed phi2 loop's noise bandwidth) and referral of ota1_ac
   * - OFFSET_V
     - V
     - 0
     - input-referred offset of integrator 1, set by the counter's testbench
   * - SEED
     -
     - 1
     - fixed

Icarus's ``-P`` option is not used to set them, because it ignores a value
that it cannot read and keeps the default.

model_sndr
----------

model_sndr (benches/model_sndr.tcl) is a command bench on ota1, sc1, ota2,
sc2, bias, comparator and clkgen. At each corner it runs ota1_ac, ota1_loop
(with its post script), ota2_ac and model_phases through the corner's header
and netlist, one ngspice at a time, and reads the capacitors of sc1 and sc2
from the netlist. It then runs the model in Icarus for 65536 clocks after
256 start-up clocks with a 2 kHz tone at -6 dBFS (64 periods in the record),
and a second time with quantization alone. It stops with a non-zero exit on
a failed simulation, an error in a log, or a missing or unreadable figure.
The SNDR comes from measure/spectrum.tcl (Blackman-Harris window, band to
8 kHz, DC bins and the tone's main lobe left out).

.. list-table:: Figures of model_sndr
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - sndr_db
     - dB
     - SNDR of the bitstream at -6 dBFS
   * - noise_inband_uv
     - µV
     - in-band noise and distortion of the bitstream
   * - quantization_uv, quantization_sndr_db
     - µV, dB
     - the same run with quantization alone
   * - quantization_in_run_uv
     - µV
     - what the noisy run leaves for quantization once the other causes are taken out
   * - ktc_uv, ota_noise_uv, ota_white_uv, ota_flicker_uv, settling_uv
     - µV
     - in-band part of each cause, from the record of what the model added at its input

Note that the quantization alone at an exactly coherent tone falls into a
pattern that the noise breaks up, so the two quantization figures differ.
Quantization alone, kT/C and ota1 noise sum in power to within 12 % of the
bitstream's in-band power at the three corners.

Results
-------

The figures below come from ``make model-plots`` on commit 9f9bc53, which
runs ``signoff sim signoff/vigrel.toml model_sndr`` at each corner with
every leaf drawn and extracted. Peak SNDR and overload level come from the
sweep of model/plots.tcl over 25 input levels from -100 to 0 dBFS on the
parameters saved by those runs. The pictures below are drawn by
model/plots.tcl with gnuplot (``make model-plots``) from the same runs.

.. list-table:: Model at -6 dBFS
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - SNDR
     - 80.6 dB
     - 81.8 dB
     - 79.7 dB
   * - in-band noise and distortion
     - 19.8 µV
     - 17.2 µV
     - 22.1 µV
   * - quantization alone
     - 13.6 µV
     - 13.3 µV
     - 13.1 µV
   * - quantization in the noisy run
     - 12.4 µV
     - 11.3 µV
     - 11.7 µV
   * - kT/C
     - 9.3 µV
     - 7.9 µV
     - 11.3 µV
   * - ota1 noise (white, flicker)
     - 12.4 µV (8.8, 7.6)
     - 10.3 µV (7.0, 6.7)
     - 14.9 µV (10.7, 9.0)
   * - settling
     - 0.0017 µV
     - 0.12 µV
     - 7e-8 µV
   * - peak SNDR (at its level)
     - 81.7 dB (-4 dBFS)
     - 82.0 dB (-5 dBFS)
     - 80.8 dB (-4 dBFS)
   * - overload level (6 dB below the peak)
     - -1.47 dBFS
     - -1.52 dBFS
     - -1.44 dBFS

.. image:: model_spectrum_tt.png
.. image:: model_spectrum_fast_hot.png
.. image:: model_sndr_level.png

Tests
-----

tests/model.test runs the model in Icarus. The ideal loop gives the plan's
SQNR at -6 dBFS (84.9 dB within 0.5 dB, 131072 samples, Blackman window,
tone at 2015.6 Hz). A white source of known variance, a flicker density and
the kT/C of Cs1 each reach their hand-computed level. Each branch of the
settling law and the kick match hand values, and test mode counts the offset
with its sign. A garbled or out-of-range parameter, a missing or garbled
figure and a short or garbled record fail.
