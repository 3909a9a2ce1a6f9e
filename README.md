# Vigrel

Vigrel is the telemetry converter of a power-management chip: a second-order,
single-bit, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2. It converts ±0.6 V differential around half the supply into a
bitstream at 2.048 MHz, for an 8 kHz band (oversampling ratio 128), from 1.08
to 1.32 V and from -40 to 125 °C. It is built from sg13_lv MOS, cap_cmim and
rppd only. A production test mode samples the internal common mode in place
of the input so that a counter can read the untrimmed offset.

```
 vinp, vinn ─►┌──────────────┐ v1 ┌──────────────┐ v2 ┌────────────┐
              │ integ1 [D]   ├───►│ integ2 [D]   ├───►│ comparator ├──┬─► bit
 vrefp, vrefn►│ sc1 + ota1   │    │ sc2 + ota2   │    │ [D]        │  │
              └──────▲───────┘    └──────▲───────┘    │ StrongARM  │  │
                     │ dp, dn            │ dp, dn     │ + SR latch │  │
                     │                   │            └────────────┘  │
 clk, rst, test ─►┌──┴───────────────────┴──────────────────────────┐ │
                  │ clkgen: non-overlap phases, strobe, DAC steering│◄┘
                  └─────────────────────────────────────────────────┘
                  bias: constant-gm currents, vcm = vdd/2, vcmota ≈ 0.21 vdd

 [D] drawn in Magic and extracted; clkgen and bias are schematics
```

The loop is the Boser-Wooley structure with a1 = 1/3, a2 = 1/4 and b = 2/3,
so the noise transfer function is (1 - z^-1)^2.

## Summing nodes below the signal common mode

The first integrator's summing nodes sit at vcmota, about 0.26 V at 1.2 V,
while the signal, the reference and the OTA outputs sit at vdd/2. Bottom-plate
sampling sets this level by charge alone: in phi1 the right plates of Cs1 are
tied to vcmota, and any difference decays by Ci1/(Ci1 + Cs1) a clock. The low
summing-node level lets the PMOS input pair, in its own n-well tied to its
source, keep its tail in saturation at 1.08 V and -40 °C, and gives the
summing-node switches plain NMOS gates with over 0.8 V of drive. The second
integrator uses the same scheme.

## Results

The signal path is drawn and extracted: ota1, sc1 and their assembly
integ1, ota2, sc2 and their assembly integ2, and the comparator. Every row of
the modulator configuration simulates the extracted netlists of the five
drawn leaves (capacitance only). The clock generator and the bias are still
schematics with estimated wire loads, and so is the top-level routing between
the blocks. The wiring of the two assemblies enters as lumped loads read
back from their extractions, because the configuration lists leaf cells
only. ota1's and ota2's netlists there are Magic's with their identical
parallel fingers folded into one instance with m and their shorted dummies
dropped (layout/reduce.tcl). The SNDR rows are judged on the real-number
model, whose parameters come from ota1_ac, ota1_loop and ota2_ac run at the
same corner inside its own bench.

The table below holds every row of the modulator configuration and of the
three drawn cells' configurations, with its least and greatest value over
tt, slow_cold and fast_hot and its value at tt. The figures come from the `signoff run` inside `.ci/run` on a clean clone of
commit 0afbc63 (2026-12-24) with an empty HOME, and the table was written by
`tclsh measure/datasheet.tcl --markdown` from that run's values. The view
column says what was simulated: the model, the schematic, the extracted
ota1 and sc1 with every other block on its schematic, or the whole circuit on
transistors with the first integrator extracted. A typical value is left
out (-) where a row has no single tt figure (the offset's 3-sigma bounds and
the five conversion levels).

| row | min | typ (tt) | max | limit | unit | view | bench |
|---|---|---|---|---|---|---|---|
| sndr | 79.68 | 80.25 | 81.48 | at least 78 | dB | model | model_sndr |
| sndr_stretch | 79.68 | 80.25 | 81.48 | at least 84 (stretch) | dB | model | model_sndr |
| settling_error | 0.000283 | 0.000283 | 0.002028 | at most 0.02 | % | extracted ota1 and sc1 | integ1_settle |
| ota1_dc_gain | 64.79 | 69.56 | 70.77 | at least 60 | dB | extracted ota1 | ota1_ac |
| ota1_phase_margin | 82.58 | 89.4 | 92.32 | at least 60 | deg | extracted ota1 | ota1_loop |
| bitstream_half_scale | 0.5 | 0.5078 | 0.5078 | at least 0.48 at most 0.52 |  | transistors, first integrator extracted | modulator_dc |
| offset | -1.052 | - | 1.021 | at least -3 at most 3 | mV | extracted ota1 and sc1 | integ1_offset |
| power | 277 | 277 | 277 | at most 360 | uW | transistors, first integrator extracted | modulator_dc |
| model_agreement | 4.612 | 4.612 | 22.68 | at most 25 | % | model against extracted ota1 and sc1 | model_agreement |
| conversion_typical | 0 | - | 0.007812 | at most 0.02 |  | transistors, first integrator extracted | modulator_levels |
| bitstream_negative_half_scale | -0.5078 | -0.4922 | -0.4922 | at least -0.52 at most -0.48 |  | transistors, first integrator extracted | modulator_dc_neg |
| ota2_phase_margin | 77.92 | 84.69 | 89.51 | at least 60 | deg | schematic | ota2_loop |
| ota2_dc_gain | 64.79 | 72.96 | 73.46 | at least 60 | dB | schematic | ota2_ac |
| ota1_cm_phase_margin | 61.14 | 66.41 | 70.8 | at least 45 | deg | extracted ota1 | ota1_loop |
| ota2_cm_phase_margin | 68.95 | 70.68 | 70.68 | at least 45 | deg | schematic | ota2_loop |
| bias_startup | 0.2283 | 0.2472 | 0.4274 | at most 10 | us | schematic | bias_startup |
| counter_bench | 0 | 0 | 0 | at most 0 |  | logic, Icarus | counter_bench |
| counter_reset | 0 | 0 | 0 | at most 0 |  | logic, Icarus | counter_bench |
| counter_setup_slack | 201.8 | 201.8 | 201.8 | at least 0 | ns | logic, stock flow | counter_flow |
| counter_hold_slack | 0.131 | 0.131 | 0.131 | at least 0 | ns | logic, stock flow | counter_flow |
| counter_route | 0 | 0 | 0 | at most 0 |  | logic, stock flow | counter_flow |
| clock_gap | 2.707 | 3.364 | 4.649 | at least 1 | ns | schematic | clkgen_gap |
| dac_exclusive | 1 | 1 | 1 | at least 1 |  | schematic | clkgen_gap |
| reset_idle | 1 | 1 | 1 | at least 1 |  | schematic | clkgen_gap |
| comparator_decision | 0.9934 | 1.282 | 1.974 | at most 20 | ns | schematic | comparator_decide |
| comparator_wrong | 0 | 0 | 0 | at most 0 |  | schematic | comparator_decide |
| ota1_noise | 10.98 | 13.08 | 15.67 | at most 13.4 | uV | extracted ota1 | ota1_ac |
| block_phase_margin | 69.74 | 83.83 | 91.84 | at least 60 | deg | extracted ota1, ideal bias | ota1_block_loop |
| sample_settling | 29.52 | 36 | 49.05 | at most 118 | ns | extracted sc1 | sc1_sample |
| block_settling | 2.02e-06 | 0.000313 | 0.000745 | at most 0.02 | % | extracted integ1, ideal phases | integ1_block |

The stretch row (84 dB) is printed and gates nothing. The ota1 noise row is
the one row not met, and it stands in signoff/pending (below).

### SNDR by cause

model_sndr runs the model for 65536 clocks with a coherent 2 kHz tone at
-6 dBFS and splits the in-band noise by cause with extra runs.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at -6 dBFS | 80.25 dB | 81.48 dB | 79.68 dB |
| in-band noise and distortion | 20.7 uV | 17.9 uV | 22.1 uV |
| quantization, within the noisy run | 13.7 uV | 12.4 uV | 11.7 uV |
| kT/C of Cs1 | 9.3 uV | 7.9 uV | 11.3 uV |
| ota1 noise (.noise estimate) | 12.4 uV | 10.3 uV | 14.9 uV |
| settling of integrator 1 | 0.0015 uV | 0.088 uV | 8e-8 uV |
| model against extracted settling, largest disagreement | 4.6 % | 6.7 % | 22.7 % |

These are the model_sndr and model_agreement runs of the same clean-clone
run. model_agreement compares three cuts of phi2 at each corner, chosen from
the model for 1e-2 to 1e-4 of the step, and prints the full phase as left
out with the long phase's drift (5e-7 to 3.4e-6 of the step).

The model's SNDR against input level peaks at 81.8 dB (-4 dBFS) at tt,
82.1 dB (-3 dBFS) at slow_cold and 81.0 dB (-4 dBFS) at fast_hot, and it
overloads at -1.5, -1.6 and -1.4 dBFS (25-level sweep of model/plots.tcl on
the parameters of the model_sndr runs of commit 8acdb5c, whose circuits are
those of this release). The model itself is described in doc/model.rst.

![spectrum at tt](doc/model_spectrum_tt.png) ![SNDR against level](doc/model_sndr_level.png)

### Noise

ota1's in-band noise at the modulator input is referred by
(Cs1 + Crp)/Cs1, which ota1_ac measures on three clocked copies of the drawn
sc1 (1.105 to 1.123), and its white part takes the closed phi2 loop's own
noise bandwidth, integrated on Cs1's right plate (1.32 to 1.36 times
(pi/2) fc). Up to commit 785cf55 the bench used (Cs1 + Cp)/Cs1, about 1.55,
and (pi/2) fc. The row misses its 13.4 uV at fast_hot (13.08 uV at tt, 10.98 uV at slow_cold and 15.67 uV at fast_hot,
extracted, in the same clean-clone run).
Four sizings were tried. The last, a 180/2 um pair with 2.4 pF Miller
capacitors, drawn and extracted, met the row with 11.64 uV at fast_hot, but
its settling after slewing rang, and the model's settling law then
disagreed with the extracted first integrator by 77 % at slow_cold against
the 25 % of the locked agreement row. ota1 therefore keeps its 60/2 um pair
and 2 pF, and the noise row stays pending with its best figure. The model
carries the measured noise, and the SNDR row is met with it. Chopping the
first stage is the remaining remedy. The design notes give the runs.

### Offset

The first integrator's input-referred offset over 30 mismatch samples at tt
(integ1_offset, extracted, the same clean-clone run) has a mean of
-0.016 mV and 3 sigma of 1.04 mV (-1.05 to 1.02 mV), against 3 mV. A
30-sample run on Magic's unfolded ota1 netlist once gave 3 sigma of 1.89 mV
(`signoff sim`, commit 16c264d, outside CI). The two sets are different
chips, not a property of the folding: ngspice draws mismatch in netlist
order, so a seed gives sc1 the same draws on both netlists and ota1 other
ones. ota1 alone with its integ1_offset draws reproduces both spreads from
seeds 1 to 30 and gives sigmas of 0.440 and 0.443 mV over 200 seeds
(`make offset-folding`, commit 97ec704). The design notes give the runs.

### Offset counter

offset_counter (logic/offset_counter.sv) waits 64 clocks after start, sums
4096 bits and holds code = ones - 2048 with done high. Its testbench runs
nine model and counter pairs in test mode, and its reset test drives X on
every input but rst_n. The stock OpenROAD flow for ihp-sg13g2 at 2.048 MHz,
with slow and fast Liberty corners and a 5 % derate, routes it without
violation. In the clean-clone run the testbench and the reset test had no
failure and no unknown output, the worst setup slack was 201.8 ns (slow
corner), the worst hold slack 0.131 ns (fast corner) and the router and
the DRC deck reported no violation. The block takes 2,832 um2 of cells in a
6,668 um2 core (84.0 x 79.4 um) and a 14,248 um2 die. The kit's global density and coverage rules are
switched off in the flow's DRC, because they judge the chip after its fill
and not one block; with them on, the routed block gives 15 density and
coverage errors. doc/offset_counter.rst describes the counter, its
testbench and its flow.

The transistor-level test-mode run with the counter (`make testmode`, about
4166 clocks at about 5 s a clock) has not been run whole. A 10-clock start
of it on commit f5b36f6 ran and stopped as it must, with no done after 8
clocks.

### Planted faults

| fault | patch | caught by |
|---|---|---|
| ota1's Miller capacitors at a quarter, schematic and layout | tests/faults/ota1_miller_quarter.patch | ota1_phase_margin |
| one Ci1 unit of the sc1 array drawn as a Cs1 unit | tests/faults/sc1_unit_on_cs1.patch | sc1's LVS |
| one Cr2 unit of the sc2 array joined to Cs2's left plate | tests/faults/sc2_unit_on_cs2.patch | sc2's LVS |
| ota1's input pair 0.2 um long instead of 2 um, schematic and layout | tests/faults/ota1_pair_short.patch | sndr, through the model |
| the counter's window typed as 4095 samples | tests/faults/counter_window.patch | counter_bench |

On patched copies outside CI, the short pair gave 77.6, 78.6 and 76.3 dB at
tt, slow_cold and fast_hot against 80.2, 81.5 and 79.7 dB without it (commit
09fd02e), and the window fault gave 729 failed checks (commit b9b8315).
In the clean-clone run signoff planted each on a copy and every one was
caught (three on the modulator configuration, one on sc1's).

### CI time

`.ci/run` on a clean clone of commit 0afbc63 took 41 min 20 s (2480 s) on 8
cores with an empty HOME and ended "161 passed, 0 failed": 157 tcltest
cases and the four configurations, with SIGNOFF PASS for ota1, sc1 and
integ1 and SIGNOFF OPEN for vigrel, where the ota1 noise row is the one
open item. The modulator configuration's spec check took 2212 s, most of it
the eleven whole-modulator runs, and its faults 157 s. model_sndr takes
about 1.5 minutes a corner and model_agreement about 2, and the counter's
flow about 90 s. About 300 core-minutes went into the run, so a 2-core
machine would need about two and a half hours; that is estimated from this
run, not run.
A second clean-clone run, of 83af079 (documentation and the datasheet's
view names since 0afbc63), took 42 min 38 s, ended the same way and gave
the same values to the last digit.
A third, of 0f68390 (the two model benches sharing one deck runner), took
43 min 4 s, ended "161 passed, 0 failed" and gave the same values.

## Layout

Each drawn cell is one Magic Tcl script under layout/, run by `make` with
the kit's device generators, and prints its area. `make plots` draws the
pictures in doc/ from the GDS with KLayout. Areas and check results are from
the clean-clone run named under CI time; the aims were set from counted
devices before each cell was drawn.

| cell | size | area | aim | DRC | LVS |
|---|---|---|---|---|---|
@LAYOUT_ROWS@

ota1 has its input pair interdigitated common-centroid (ABBA ABBA ABBA of
two-finger units) with a dummy at each end, in its own n-well tied to the
tail inside an n-tap ring and a p-tap ring. The first-stage loads and their
cascodes are drawn ABBA with dummies, and every device row has its own tap
ring. sc1 places the 48 units of Cs1 and Ci1 (250 fF each, 12.86 um square)
of both sides point-symmetric in an 8 x 10 array, inside a ring of 32 dummy
units with both plates on vss, with the top plates on the summing-node side.
Its switches sit in one guarded row below the array, and shield tracks on
vss run beside the summing-node tracks. integ1 mirrors ota1 so that its
inputs face the summing-node tracks of sc1.

ota2 follows ota1: its input pair is ABBA twice with a dummy at each end in
its own n-well, the loads stand side by side with each cascode at its own
side's end of the row, and the two sense resistors (38 segments each) and
Miller capacitors are mirrored about the block's axis. sc2 places the 34
units of Cs2, Cr2 and Ci2 (100 fF each, 8.12 um square) of both sides in one
array, interleaved by side and mirrored through its centre, inside one ring
of dummy units, with its switches in one guarded row below. integ2 mirrors
ota2 beside sc2 so that its inputs face sc2's summing-node tracks, and its
two output runs are of equal capacitance within 0.1 fF. The comparator's
StrongARM pair and both cross-coupled pairs are mirrored about the vertical
axis, its inputs leave the pair straight down to the bottom edge, and the
latch outputs swap tracks at the axis with supply shields in the gaps, so
that both outputs see the same strobe and supply coupling.

Each drawn cell has its own configuration of kind analog, with one row that
its layout can move:

| cell | row | limit |
|---|---|---|
| ota1 | phase margin between Cs1 and Ci1, ideal bias | at least 60 deg |
| sc1 | input sampling settling to 1e-5 | at most 118 ns |
| integ1 | settling error of the full-scale packet, ideal phases | at most 0.02 % |
| ota2 | phase margin between Cs2 + Cr2 and Ci2, ideal bias | at least 60 deg |
| sc2 | sampling settling to 1e-5 | at most 236 ns |
| integ2 | settling error of the full-scale packet, ideal phases | at most 0.1 % |
| comparator | decision time at +1 and -1 mV, and wrong decisions | at most 20 ns, none |

integ2's limit is looser than integ1's because the second integrator's error
reaches the input through the first integrator's gain and is shaped to first
order, and a settled fraction of the packet acts as a small error of a2 and
b. Its first cut was held to 0.02 % and missed it (design notes). The
planted layout faults type one Ci1 unit of the sc1 array as a Cs1 unit, and
join one Cr2 unit of the sc2 array to Cs2's plate; each cell's LVS catches
its fault.

![ota1](doc/ota1_layout.png) ![sc1](doc/sc1_layout.png) ![integ1](doc/integ1_layout.png)
![ota2](doc/ota2_layout.png) ![sc2](doc/sc2_layout.png) ![integ2](doc/integ2_layout.png)
![comparator](doc/comparator_layout.png)

## Blocks

| cell | view | topology |
|---|---|---|
| bias | xschem | constant-gm reference (K = 4, rppd), start-up inverter and kick device, NMOS mirrors for ota1 (10 µA) and ota2 (5 µA), one rppd string for vcm and vcmota with 29 pF of cap_cmim on each |
| clkgen | xschem | cross-coupled NOR non-overlap generator with rppd/cap_cmim delays, delayed bottom-plate phases and complements, strobe, DAC steering and test gating, reset latch that releases only while clk is high |
| ota1 | xschem, drawn | two-stage Miller, PMOS pair 60/2 µm in its own n-well, cascoded and degenerated NMOS loads, Rz-Cc (5.7 kΩ, 2 pF), resistive CMFB acting on part of the tail |
| sc1 | xschem, drawn | Cs1 6 and Ci1 18 units of 250 fF a side, CMOS input, test and reference switches, NMOS right-plate switches, reset switches |
| integ1 | SPICE, drawn | sc1 and ota1 |
| ota2 | xschem | ota1's topology at about a third of its current, 40/2 µm pair, cascoded loads, 2 MΩ common-mode sense |
| sc2 | xschem | Cs2 0.3 pF, Cr2 0.2 pF, Ci2 1.2 pF a side |
| comparator | xschem | NMOS-input StrongARM latch, matched buffers, NAND set-reset latch that rst forces low |
| integ2, vigrel | SPICE | the levels above; vigrel adds the top-level wire loads |
| offset_counter | SystemVerilog | test-mode counter, every register on the falling clk edge |
| vigrel_model | SystemVerilog | real-number model of the modulator and test mode |

Departures from the plan: ota1's common-mode feedback acts on a share of the
tail rather than on the loads, because that gives the common-mode loop the
bandwidth that settling at slow_cold needs, and its loads are cascoded, because
without them the gain at fast_hot was 57 to 61 dB. While rst is high both
integrators hold their summing nodes at vcmota and short their outputs
together, so every run and every mismatch sample starts from a defined zero
state. Tying the outputs to vcm instead loaded the vcm line against the OTA's
common-mode loop and left a microsecond tail after reset. The integrators
invert, so each exports its OTA's negative output as the positive state.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog input | ±0.6 V differential full scale, common mode vdd/2 |
| vrefp, vrefn | analog input | 0.6 V differential reference, common mode vdd/2 |
| clk | input | 2.048 MHz master clock, 50 % duty |
| rst | input | high holds y low, the phases idle (phi1 on) and both integrators at zero (outputs shorted, summing nodes at vcmota) |
| test | input | high: Cs1 samples vcm on both sides |
| bit | output | 1 when v2 > 0, valid from 20 ns after the rising edge of phi1 until the next one |

## Use

```
make                # netlists every xschem cell and draws every drawn cell into build/
make check          # tests, then signoff run on every configuration in signoff/
make sim            # the model at tt with that run's block benches: SNDR and spectrum in build/sim
make sim-transistor # the whole modulator on transistors at tt: five-level transfer and power
make plots          # layout, model and circuit pictures in doc/ (gnuplot)
make datasheet      # the datasheet's row table from the last signoff run
make cost           # core-minutes by bench from the run folders of the last signoff run
make crossings      # each block's shortest bench at the crossings, outside CI
make offset-folding # ota1's offset alone on the folded and on Magic's netlist, outside CI
make testmode       # transistor-level test mode through the counter, hours on one thread
make spectrum       # transistor-level spectrum, 8192 clocks, hours on one thread
```

CI runs `bash .ci/run`, which calls `make check`.

Set-up on a machine of the kit image: `apt-get install tcl make rsync
gnuplot-nox`, which .ci/run does too except for gnuplot-nox. `make sim` runs
without gnuplot: it then prints the SNDR and the spectrum file's path and
says that no picture was drawn.

The tools needed are ngspice 45 with the kit's OSDI models, xschem 3.4, Magic
8.3 with the kit's technology, Netgen, KLayout with its Python module
($PYTHON_EXE), Icarus Verilog 13, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts flow at $FLOW_HOME, Tcl 8.6 with tcltest, GNU make,
the IHP SG13G2 kit under $PDK_ROOT, and signoff, the project's sign-off
command. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI
does not use. Only a last line of SIGNOFF PASS from signoff is signed off:
SIGNOFF OPEN means that every failing item stands in signoff/pending. Every
package the project uses was served.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | hand-written levels: integ1, integ2 and the vigrel top |
| layout | Magic Tcl scripts of ota1, sc1 and integ1, the finger folding of extracted netlists, and the picture script |
| benches | ngspice testbenches, the model and counter testbenches and the command benches |
| measure | Tcl measurement code run after the benches, and the model's run and analysis |
| model | the real-number model and its plots |
| logic | the offset counter |
| flow | the counter's stock-flow script, configuration and constraints |
| signoff | configuration, the copy of the locked limits, the pending list |
| tests | tcltest cases of the measurements, the model, the counter, the finger folding and the datasheet table, and the planted faults |
| doc | datasheet, design notes, design review table, crossing table, model and counter references, pictures |
