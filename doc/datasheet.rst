Vigrel datasheet
================

Vigrel is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator on IHP SG13G2, for the telemetry inputs of a
power-management chip. It converts ±0.6 V differential around half the
supply into a 2.048 MHz bitstream for an 8 kHz signal band (oversampling
ratio 128). It is built from sg13_lv MOS, cap_cmim and rppd only and needs
no trim. A production test mode samples the internal common mode in place
of the input, and the offset counter turns 4096 bits of that stream into a
13-bit offset code for the tester. A decimation filter is not part of this
IP.

The loop is the Boser-Wooley structure with a1 = 1/3, a2 = 1/4 and b = 2/3,
two delaying integrators and a noise transfer function of (1 - z^-1)^2. The
first integrator's summing nodes sit at about 0.22 vdd while the signal, the
reference and the integrator outputs sit at vdd/2, which keeps the PMOS input
pair of the first OTA in saturation at 1.08 V and -40 C.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vinp, vinn
     - analog input
     - ±0.6 V differential full scale, common mode vdd/2
   * - vrefp, vrefn
     - analog input
     - 0.6 V differential reference, common mode vdd/2, from a buffer of
       about 50 ohm with 20 pF of decoupling a side
   * - clk
     - input
     - 2.048 MHz, 50 % duty
   * - rst
     - input
     - high holds bit low, phi1 on and both integrators at zero; release it
       while clk is high
   * - test
     - input
     - high: Cs1 samples vcm on both sides (production test mode)
   * - bit
     - output
     - 1 when the second integrator's output is positive; valid from 20 ns
       after the rising clk edge until the next rising edge

The offset counter is delivered as synthesisable SystemVerilog
(logic/offset_counter.sv). Its bitstream input is named bit_in because bit
is a keyword of the language.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - the modulator clock; every register takes its falling edge
   * - rst_n
     - input
     - asynchronous reset, active low; clears code and done
   * - start
     - input
     - high at a falling clk edge starts a count, also during one
   * - bit_in
     - input
     - the modulator's bit
   * - code[12:0]
     - output
     - ones - 2048 in two's complement, -2048 to +2048
   * - done
     - output
     - high while code holds a finished count

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock
     -
     - 2.048 MHz
     -
   * - Reference, differential
     -
     - 0.6 V
     -
   * - Input, differential
     - -0.6 V
     -
     - +0.6 V
   * - Input and reference common mode
     -
     - vdd/2
     -

The corners of every figure below are tt (1.2 V, 27 C, typical passives),
slow_cold (ss, 1.08 V, -40 C, worst-case resistors and capacitors) and
fast_hot (ff, 1.32 V, 125 C, best-case resistors and capacitors).

Characteristics
---------------

Each row of the specification and of the project is listed with its least
and greatest value over the three corners and its value at tt. The view
names what was simulated: the real-number model, the schematic, a drawn
cell extracted (capacitance only) with ideal sources around it, or the whole
transistor circuit with its seven drawn leaves extracted (ota1, sc1, ota2,
sc2, the comparator, the clock generator and the bias) and the top-level
wiring between them as estimated loads. The model takes its parameters from the OTA benches run at the
same corner inside its own bench. OTA noise from .noise is an estimate,
because ngspice has no periodic noise analysis.

.. include:: datasheet_figures.rst

The table was generated from the clean-clone ``.ci/run`` of commit 0034418
(2026-12-24). The ota1 noise row is not met at fast_hot. A typical value is
left out where a row has no single tt figure. The block rows at the end are
the drawn cells' own checks with ideal sources around them.

The stretch SNDR row (84 dB) is printed only, and it cannot be met in the
8 kHz band. The model's quantization alone gives 83.60 dB at tt and 84.28 dB
at fast_hot in the same run, and the ideal loop 84.9 dB at -6 dBFS, which
leaves no room under 84 dB for the kT/C noise of Cs1 or the OTA's noise at
OSR 128.

SNDR at -6 dBFS (model, same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - SNDR
     - 80.73 dB
     - 81.71 dB
     - 80.02 dB
   * - in-band noise and distortion
     - 19.6 uV
     - 17.5 uV
     - 21.2 uV
   * - quantization within the noisy run
     - 11.9 uV
     - 11.7 uV
     - 10.0 uV
   * - kT/C of Cs1
     - 9.3 uV
     - 7.9 uV
     - 11.3 uV
   * - ota1 noise
     - 12.4 uV
     - 10.3 uV
     - 14.9 uV
   * - peak SNDR (input level)
     - 81.7 dB (-4 dBFS)
     - 82.0 dB (-5 dBFS)
     - 80.8 dB (-4 dBFS)
   * - overload level
     - -1.47 dBFS
     - -1.52 dBFS
     - -1.44 dBFS

Peak SNDR and overload come from a 25-level sweep of the model on the
parameters of the model_sndr runs of ``make model-plots`` on commit
9f9bc53, with every leaf drawn and extracted.

Power and offset
~~~~~~~~~~~~~~~~

The modulator draws 278 uW at tt (1.2 V, running, transistors with the
five drawn leaves extracted). Power is specified at tt only.

The untrimmed input-referred offset of the first integrator has a sigma of
about 0.48 mV at tt: 1.10 times ota1's 0.44 mV over 200 mismatch samples
(extracted, ``make offset-folding``, commit 97ec704). Its 3-sigma spread is therefore
about ±1.45 mV, or about 5 counts on the offset counter. It is the OTA's
offset plus a small switch charge-injection term. Two 30-sample sets on
seeds 1 to 30 (extracted, commit 16c264d), each with a full-scale input that test mode
shuts out, gave 3 sigma of 1.04 mV on the folded netlist and 1.89 mV on
Magic's netlist.

Test mode and offset counter
----------------------------

With test high, Cs1 samples vcm on both sides through switches of the same
size as the input switches, so the bitstream carries the modulator's own
offset. The tester then:

#. holds rst high for at least one clock and releases it while clk is high,
   with test high;
#. asserts start at a falling clk edge (rst_n high);
#. waits for done, 4160 clocks (2.03 ms) after the start: 64 clocks let the
   loop settle from reset and the next 4096 bits are counted;
#. reads code, which holds until the next start or reset.

The code is the number of ones less 2048, so a count is 0.6 V / 2048 =
0.293 mV of input-referred offset and the code spans -2048 to +2048 without
wrapping. An offset of V volts reads as V / 0.293 mV counts within the
quantization of 4096 samples.

Drawn cells
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC
     - LVS
   * - ota1
     - 166.8 x 182.1 um
     - 30,384 um2
     - clean
     - match
   * - sc1
     - 139.3 x 350.9 um
     - 48,876 um2
     - clean
     - match
   * - integ1 (ota1 and sc1)
     - 319.9 x 401.0 um
     - 128,373 um2
     - clean
     - match
   * - offset_counter (stock flow, core)
     - 84.0 x 79.4 um
     - 6,668 um2
     - no violation
     -
   * - offset_counter (die)
     - 119.4 x 119.4 um
     - 14,248 um2
     -
     -

Every leaf is drawn in Magic Tcl from the kit's device generators. Cs1 and
Ci1 of both sides are 250 fF units in a point-symmetric array inside a ring
of dummy units, and ota1's input pair is interdigitated common-centroid in
its own n-well. The second integrator follows the same scheme at a third of
the size, the comparator is mirrored about its vertical axis, the bias
interdigitates its mirrors with their reference, and the clock generator
stands its delays beside their gates. The counter's figure counts the kit's DRC deck without its global density and
coverage rules, which the chip's fill must meet.

Plots
-----

The pictures are drawn by ``make plots`` and committed with their
generators (model/plots.tcl, measure/plots.tcl and layout/plot.py). Each
names the commit of the runs that made it.

.. figure:: model_spectrum_tt.png

   Output spectrum of the model at -6 dBFS and 2 kHz, tt (model_sndr,
   65536 clocks, parameters from the block benches of commit 9f9bc53).

.. figure:: model_spectrum_fast_hot.png

   The same at fast_hot.

.. figure:: model_sndr_level.png

   SNDR of the model against input level at the three corners, with peak
   SNDR and overload level (25 levels on the parameters of the same runs).

.. figure:: ota1_open_loop.png

   ota1's open-loop differential gain and phase with its integration-phase
   load at the three corners (ota1_ac, extracted ota1, commit f02574e).

.. figure:: integ1_settling.png

   Error of the first integrator's output against its long-phase value for
   the full-scale packet during phi2, at the three corners (integ1_settle,
   extracted ota1 and sc1, commit f02574e).

.. figure:: integ1_layout.png

   Layout of the first integrator: sc1 with its common-centroid capacitor
   array and switch row, and ota1 mirrored beside it.
