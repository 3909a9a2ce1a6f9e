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
                  │ clkgen [D]: non-overlap phases, strobe, DAC     │◄┘
                  │ steering                                        │
                  └─────────────────────────────────────────────────┘
                  bias [D]: constant-gm currents, vcm = vdd/2,
                  vcmota ≈ 0.21 vdd

 [D] drawn in Magic and extracted; the macro vigrel places them all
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

Every leaf is drawn and extracted: ota1, sc1 and their assembly integ1,
ota2, sc2 and their assembly integ2, the comparator, the clock generator and
the bias. Every row of the modulator configuration simulates the extracted
netlists of the seven drawn leaves (capacitance only). The wiring of the
two assemblies enters as lumped loads read back from their extractions,
because the configuration lists leaf cells only, and the top-level routing
between the blocks as estimated loads (spice/vigrel_wired.spice). The drawn
macro's own wiring is larger than those estimates; entered in their place
it left model_agreement at 43.4 % at fast_hot against 25 %, so it is not
entered yet (design notes). The
netlists of ota1, ota2, the bias and the clock generator there are Magic's
with their identical parallel fingers folded into one instance with m,
their shorted dummies dropped, and each drawn rppd chain of eight or more
segments folded into four equal sections that keep its resistance and body
capacitance (layout/reduce.tcl). The SNDR rows are judged on the
real-number model, whose parameters come from ota1_ac, ota1_loop and
ota2_ac run at the same corner inside its own bench.

The table below holds every row of the modulator configuration and of the
seven drawn cells' configurations, with its least and greatest value over
tt, slow_cold and fast_hot and its value at tt. The figures come from the
`signoff run` inside `.ci/run` on a clean clone of commit 0034418
(2026-12-24) with an empty HOME, and the table was written by
`tclsh measure/datasheet.tcl --markdown` from that run's values. The view
column says what was simulated: the model, a schematic, an extracted cell,
or the whole circuit on transistors with the five drawn leaves extracted. A
typical value is left out (-) where a row has no single tt figure (the
offset's 3-sigma bounds and the five conversion levels).

| row | min | typ (tt) | max | limit | unit | view | bench |
|---|---|---|---|---|---|---|---|
| sndr | 80.02 | 80.73 | 81.71 | at least 78 | dB | model | model_sndr |
| sndr_stretch | 80.02 | 80.73 | 81.71 | at least 84 (stretch) | dB | model | model_sndr |
| settling_error | 0.000237 | 0.000237 | 0.002166 | at most 0.02 | % | extracted ota1 and sc1 | integ1_settle |
| ota1_dc_gain | 64.79 | 69.56 | 70.77 | at least 60 | dB | extracted ota1 | ota1_ac |
| ota1_phase_margin | 82.24 | 89.08 | 92.05 | at least 60 | deg | extracted ota1 | ota1_loop |
| bitstream_half_scale | 0.5078 | 0.5078 | 0.5078 | at least 0.48 at most 0.52 |  | transistors, drawn leaves extracted | modulator_dc |
| offset | -1.055 | - | 1.02 | at least -3 at most 3 | mV | extracted ota1 and sc1 | integ1_offset |
| power | 277.9 | 277.9 | 277.9 | at most 360 | uW | transistors, drawn leaves extracted | modulator_dc |
| model_agreement | 4.777 | 4.777 | 17.45 | at most 25 | % | model against extracted ota1 and sc1 | model_agreement |
| conversion_typical | 0 | - | 0.007812 | at most 0.02 |  | transistors, drawn leaves extracted | modulator_levels |
| bitstream_negative_half_scale | -0.5 | -0.5 | -0.4922 | at least -0.52 at most -0.48 |  | transistors, drawn leaves extracted | modulator_dc_neg |
| ota2_phase_margin | 80.28 | 86.46 | 90.64 | at least 60 | deg | extracted ota2 | ota2_loop |
| ota2_dc_gain | 65.69 | 73.55 | 74.83 | at least 60 | dB | extracted ota2 | ota2_ac |
| ota1_cm_phase_margin | 60.9 | 66.21 | 70.65 | at least 45 | deg | extracted ota1 | ota1_loop |
| ota2_cm_phase_margin | 67.36 | 71.66 | 71.66 | at least 45 | deg | extracted ota2 | ota2_loop |
| bias_startup | 0.2302 | 0.25 | 0.4187 | at most 10 | us | schematic | bias_startup |
| counter_bench | 0 | 0 | 0 | at most 0 |  | logic, Icarus | counter_bench |
| counter_reset | 0 | 0 | 0 | at most 0 |  | logic, Icarus | counter_bench |
| counter_setup_slack | 201.8 | 201.8 | 201.8 | at least 0 | ns | logic, stock flow | counter_flow |
| counter_hold_slack | 0.131 | 0.131 | 0.131 | at least 0 | ns | logic, stock flow | counter_flow |
| counter_route | 0 | 0 | 0 | at most 0 |  | logic, stock flow | counter_flow |
| clock_gap | 2.707 | 3.364 | 4.649 | at least 1 | ns | schematic | clkgen_gap |
| dac_exclusive | 1 | 1 | 1 | at least 1 |  | schematic | clkgen_gap |
| reset_idle | 1 | 1 | 1 | at least 1 |  | schematic | clkgen_gap |
| comparator_decision | 1.919 | 2.482 | 3.848 | at most 20 | ns | extracted comparator | comparator_decide |
| comparator_wrong | 0 | 0 | 0 | at most 0 |  | extracted comparator | comparator_decide |
| ota1_noise | 10.98 | 13.08 | 15.67 | at most 13.4 | uV | extracted ota1 | ota1_ac |
| block_phase_margin | 69.74 | 83.83 | 91.84 | at least 60 | deg | extracted ota1, ideal bias | ota1_block_loop |
| sample_settling | 29.52 | 36 | 49.05 | at most 118 | ns | extracted sc1 | sc1_sample |
| block_settling | 2.02e-06 | 0.000313 | 0.000745 | at most 0.02 | % | extracted integ1, ideal phases | integ1_block |
| ota2_block_phase_margin | 72.13 | 86.14 | 97.67 | at least 60 | deg | extracted ota2, ideal bias | ota2_block_loop |
| sc2_sample_settling | 11.65 | 14.17 | 174.1 | at most 236 | ns | extracted sc2 | sc2_sample |
| integ2_block_settling | 0.01847 | 0.03187 | 0.03983 | at most 0.1 | % | extracted integ2, ideal phases | integ2_block |
| comparator_block_decision | 1.919 | 2.482 | 3.848 | at most 20 | ns | extracted comparator | comparator_block |
| comparator_block_wrong | 0 | 0 | 0 | at most 0 |  | extracted comparator | comparator_block |

The stretch row (84 dB) is printed and gates nothing, and it cannot be met
in the 8 kHz band. The model's quantization alone, with every noise source
off, gives 83.60 dB at tt and 84.28 dB at fast_hot (quantization_sndr_db of
model_sndr, same run), and the ideal loop gives 84.9 dB at -6 dBFS (tcltest
model-loop-1, within 0.5 dB). A second-order single-bit loop at OSR 128
therefore leaves no room under 84 dB for the kT/C of Cs1 (8 to 11 uV in
band) or ota1's noise. A 4 kHz band (OSR 256) is where 84 dB can be reached,
and it is not built. The ota1 noise row is the one row not met, and it
stands in signoff/pending (below).

### SNDR by cause

model_sndr runs the model for 65536 clocks with a coherent 2 kHz tone at
-6 dBFS and splits the in-band noise by cause with extra runs.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at -6 dBFS | 80.73 dB | 81.71 dB | 80.02 dB |
| in-band noise and distortion | 19.6 uV | 17.5 uV | 21.2 uV |
| quantization, within the noisy run | 11.9 uV | 11.7 uV | 10.0 uV |
| kT/C of Cs1 | 9.3 uV | 7.9 uV | 11.3 uV |
| ota1 noise (.noise estimate) | 12.4 uV | 10.3 uV | 14.9 uV |
| settling of integrator 1 | 0.0015 uV | 0.097 uV | 6e-8 uV |
| model against extracted settling, largest disagreement | 4.8 % | 9.3 % | 17.5 % |

These are the model_sndr and model_agreement runs of the same clean-clone
run. model_agreement compares three cuts of phi2 at each corner, chosen from
the model for 1e-2 to 1e-4 of the step, and prints the full phase as left
out with the long phase's drift.

The model's SNDR against input level peaks at 81.7 dB (-4 dBFS) at tt,
82.0 dB (-5 dBFS) at slow_cold and 80.8 dB (-4 dBFS) at fast_hot, and it
overloads at -1.47, -1.52 and -1.44 dBFS (25-level sweep of model/plots.tcl
on the parameters of the model_sndr runs of `make model-plots` on commit
9f9bc53, every leaf drawn and extracted). The model itself is described in
doc/model.rst.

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
(integ1_offset, extracted, the same clean-clone run) has 3-sigma bounds of
-1.055 and +1.020 mV about its mean, against 3 mV. Each sample runs in
test mode with a full-scale input (+0.3 V and -0.3 V about vdd/2) that test
mode must shut out, and fits the drift of eight clocks, which stays within
1.5 % of a 32-clock fit (design notes). A 30-sample run on Magic's unfolded
ota1 netlist once gave 3 sigma of 1.89 mV (`signoff sim`, commit 16c264d,
outside CI). The two sets are different chips, not a property of the
folding: ngspice draws mismatch in netlist order, so a seed gives sc1 the
same draws on both netlists and ota1 other ones. ota1 alone with its
integ1_offset draws reproduces both spreads from seeds 1 to 30 and gives
sigmas of 0.440 and 0.443 mV over 200 seeds (`make offset-folding`, commit
97ec704).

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
| vcm and vcmota exchanged at the first integrator's straps in the top | tests/faults/vigrel_top_vcm_swap.patch | the top's LVS |

On patched copies outside CI, the short pair gave 77.6, 78.6 and 76.3 dB at
tt, slow_cold and fast_hot against 80.2, 81.5 and 79.7 dB without it (commit
09fd02e), and the window fault gave 729 failed checks (commit b9b8315).
In the clean-clone run of 0034418 signoff planted each on a copy and every
one was caught (three on the modulator configuration, one on sc1's and one
on sc2's).

### CI time

The last clean-clone `.ci/run` on this machine (commit 1cbb25c, 8 cores,
empty HOME) took 38 min (2,293 s) and printed "189 passed, 0 failed": the
178 tcltests, SIGNOFF PASS for the nine drawn cells and for vigrel_top, and
SIGNOFF OPEN for vigrel, whose one open row is ota1_noise (15.67 uV at
fast_hot, extracted, against 13.4 uV, pending). model_agreement (the model
against the extracted first integrator) read 5.1, 11.4 and 18.6 % at tt,
slow_cold and fast_hot against 25 %, with the estimated top-level wiring in
vigrel_wired. The commits after 1cbb25c change
documents only, and no whole run was made on them.

The simulations of that run summed 201.9 core-minutes (`make cost` on its
run folders), against a budget of 240 and an aim of 200. The eleven
whole-circuit runs took 13.8 to 14.1 minutes each with eight runs sharing
the machine, 153.7 core-minutes in all. Folding the extracted resistor chains
saved nothing measurable, klu and trtol 10 about a quarter of a clock on a
copy run alone, and trtol 20 collapsed in three of eight whole runs at tt
(design notes). A 2-core machine would need about an hour and three
quarters for the same simulations, estimated from this run and not run.

| configuration | bench | runs | minutes a run | core-minutes |
|---|---|---|---|---|
| vigrel | modulator_levels | 5 | 14.1 | 70.7 |
| vigrel | modulator_dc | 3 | 13.9 | 41.7 |
| vigrel | modulator_dc_neg | 3 | 13.8 | 41.3 |
| vigrel | integ1_offset | 30 | 0.3 | 10.3 |
| vigrel_top | vigrel_top | 3 | 2.7 | 8.0 |
| vigrel | model_agreement | 3 | 1.8 | 5.2 |
| vigrel fault ota1_pair_short | model_sndr | 3 | 1.3 | 3.8 |
| vigrel | model_sndr | 3 | 1.2 | 3.5 |
| integ2 | integ2_block | 3 | 0.8 | 2.5 |
| integ1 | integ1_block | 3 | 0.6 | 1.8 |
| vigrel | integ1_settle | 3 | 0.6 | 1.8 |
| vigrel fault ota1_miller_quarter | ota1_loop | 3 | 0.6 | 1.8 |
| vigrel | ota1_loop | 3 | 0.5 | 1.4 |
| clkgen | clkgen_block | 3 | 0.4 | 1.2 |
| ota2 | ota2_block_cm | 3 | 0.4 | 1.2 |
| other benches, each under 1 | | | | 5.8 |
| all | | | | 201.9 |

## Layout

Each drawn cell is one Magic Tcl script under layout/, run by `make` with
the kit's device generators, and prints its area. The scripts share their
drawing procs (rectangles, rings, via stacks, the switch row, the OTAs'
device rows, child placement and pin stubs) in layout/draw.tcl; moving the
procs there left every cell's GDS unchanged by XOR (design notes). `make
plots` draws the pictures in doc/ from the GDS with KLayout. The areas of
ota1, sc1, integ1, sc2 and the comparator are signoff's, from the GDS, in
the clean-clone run of 0034418; those of ota2, integ2, the bias and the
clock generator are from their own `signoff run` on this branch before the
merge (ota2 and integ2 after the shorter common-mode sense). The aims were
set from counted devices before each cell was drawn.

| cell | size | area | aim | DRC | LVS |
|---|---|---|---|---|---|
| ota1 | 166.8 x 182.1 um | 30,384 um2 | as drawn earlier | clean | match |
| sc1 | 139.3 x 350.9 um | 48,876 um2 | as drawn earlier | clean | match |
| integ1 | 319.9 x 401.0 um | 128,373 um2 | as drawn earlier | clean | match |
| ota2 | 142.7 x 112.2 um | 16,001 um2 | 20,000 um2 | clean | match |
| sc2 | 135.7 x 158.0 um | 21,439 um2 | 23,000 um2 | clean | match |
| integ2 | 292.4 x 158.0 um | 46,190 um2 | 45,000 um2 | clean | match |
| comparator | 42.4 x 25.1 um | 1,052 um2 | 2,000 um2 | clean | match |
| bias | 304.8 x 190.2 um | 57,979 um2 | 50,000 um2 | clean | match |
| clkgen | 243.4 x 23.4 um | 5,696 um2 | 10,000 um2 | clean | match |
| vigrel (macro) | 685.3 x 429.2 um | 294,117 um2 | 0.30 mm2, 0.35 at most | clean | match |

integ2 is 3 % over its aim and the bias 16 % over. The bias's eight
decoupling capacitors (29 pF on each of vcm and vcmota) alone take 304.8 x
149 um.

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
side's end of the row, and the two sense resistors (22 segments each) and
Miller capacitors are mirrored about the block's axis. sc2 places the 34
units of Cs2, Cr2 and Ci2 (100 fF each, 8.12 um square) of both sides in one
array, interleaved by side and mirrored through its centre, inside one ring
of dummy units, with its switches in one guarded row below. integ2 mirrors
ota2 beside sc2 so that its inputs face sc2's summing-node tracks. The
comparator's StrongARM pair and both cross-coupled pairs are mirrored about
the vertical axis, its inputs leave the pair straight down to the bottom
edge, and the latch outputs swap tracks at the axis with supply shields in
the gaps, so that both outputs see the same strobe and supply coupling.

The bias mirrors its twelve n1-gated fingers (the ota1 and ota2 mirrors,
the core device and the reference) about the row's middle with a dummy at
each end, draws the constant-gm resistor as one serpentine in four
sections, lays the 14 divider segments in one column with the vcm and
vcmota groups interleaved about its middle, and places its decoupling last
as a 2 x 4 array. The clock generator is one nmos row on the vss rail and
one pmos row under the vdd rail with its gates in signal order and a Metal4
track channel between them; each rppd and cap_cmim delay stands beside its
gates, and the phase outputs leave on Metal5 at the top edge.

Each drawn cell has its own configuration of kind analog, with the rows
that its layout can move:

| cell | row | limit |
|---|---|---|
| ota1 | phase margin between Cs1 and Ci1, ideal bias | at least 60 deg |
| sc1 | input sampling settling to 1e-5 | at most 118 ns |
| integ1 | settling error of the full-scale packet, ideal phases | at most 0.02 % |
| ota2 | phase margin between Cs2 + Cr2 and Ci2 with integ2's output wiring, ideal bias | at least 60 deg |
| ota2 | output common mode within 1 % of a kick | at most 488 ns |
| sc2 | sampling settling to 1e-4, v1 held by ota1 | at most 230 ns |
| integ2 | settling error of the full-scale packet, ideal phases | at most 0.1 % |
| integ2 | errors of a2 and a2 b from the two packets | within 1 % |
| comparator | decision time at +1 and -1 mV, and wrong decisions | at most 20 ns, none |
| bias | start-up, ib1, ib2, vcm - vdd/2 and vcmota/vdd under their loads | 10 us; 5.9 to 17 uA; 2.95 to 8.5 uA; 3 mV; 0.205 to 0.225 |
| clkgen | non-overlap gap, DAC exclusivity, reset idle | at least 1 ns; both true |
| vigrel (macro) | bitstream mean over clocks 9 to 32 from reset at +0.3 V, fully extracted | 0.33 to 0.67 |

integ2's settling limit is looser than integ1's because the second
integrator's error reaches the input through the first integrator's gain
and is shaped to first order, and a settled fraction of the packet acts as
a small error of a2 and b. Its first cut was held to 0.02 % and missed it
(design notes). The planted layout faults type one Ci1 unit of the sc1
array as a Cs1 unit, and join one Cr2 unit of the sc2 array to Cs2's plate;
each cell's LVS catches its fault.

![ota1](doc/ota1_layout.png) ![sc1](doc/sc1_layout.png) ![integ1](doc/integ1_layout.png)
![ota2](doc/ota2_layout.png) ![sc2](doc/sc2_layout.png) ![integ2](doc/integ2_layout.png)
![comparator](doc/comparator_layout.png) ![bias](doc/bias_layout.png)
![clkgen](doc/clkgen_layout.png)

### The macro

The top cell vigrel (layout/vigrel.tcl) places integ1 upright on the left,
integ2 and the comparator in a line beside it, the bias in the space above
them, and the clock generator below integ2. The phases and steering lines
run from the clock generator's top edge in one Metal4 bus at 0.8 um pitch
into the integrators' switch-row pins, with rst, scm and scmb between
phases so that p1 and p2 couple by 22 fF. vrefp and vrefn run as a pair to
both integrators, vcm and vcmota from the bias, and vdd and vss as two
Metal5 rings with straps into each block. Magic writes the abstract
(build/layout/vigrel.lef, CLASS BLOCK, obstructions from GatPoly to
TopMetal1 over the whole cell), so TopMetal2 is left to the chip above the
macro. Its own configuration, signoff/vigrel_top.toml, checks DRC, LVS
against the SPICE top of kit devices (build/vigrel.spice), the abstract
against the layout, and runs the fully extracted macro for 33.7 clocks at
each corner: the bitstream mean over clocks 9 to 32 at half scale must lie
within 1/6 of 0.5, which a correct loop meets and a swapped reference, a
dead clock or a missing bias does not. A 685.3 x 429.2 um macro (0.294 mm2)
met its aim of about 0.30 mm2.

| pin | edge | metal | x (um) | y (um) |
|---|---|---|---|---|
| vinp | top | TopMetal2 | 164.6 to 167.6 | 426.19 to 429.19 |
| vinn | top | TopMetal2 | 170.6 to 173.6 | 426.19 to 429.19 |
| vrefp | top | TopMetal2 | 184.4 to 187.4 | 426.19 to 429.19 |
| vrefn | top | TopMetal2 | 190.4 to 193.4 | 426.19 to 429.19 |
| clk | bottom | TopMetal2 | 332.1 to 335.1 | 0 to 3 |
| rst | bottom | TopMetal2 | 338.1 to 341.1 | 0 to 3 |
| test | bottom | TopMetal2 | 344.1 to 347.1 | 0 to 3 |
| bit | bottom | TopMetal2 | 675.1 to 678.1 | 0 to 3 |
| vdd | left and right, on the outer ring | TopMetal2 | 0 to 3 and 682.3 to 685.3 | 198.6 to 210.6 |
| vss | left and right, on the inner ring | TopMetal2 | 4 to 7 and 678.3 to 681.3 | 218.6 to 230.6 |

The top-level wiring, read from the macro's extraction less the blocks'
own and lumped to vss, is 19 to 125 fF on each phase and steering line,
102 fF on sin and sinb, 146 and 106 fF on ib1 and ib2, 252 and 301 fF on
vcm and vcmota, 110 fF on each first-integrator output and about 250 fF on
each reference line. The modulator rows do not carry these yet, because
with them model_agreement read 19.5, 28.7 and 43.4 % at tt, slow_cold and
fast_hot against 25 % (design notes). They were read on commit 380f963, before ota2 and integ2 were
redrawn with the shorter sense, which moved the macro's width from 723.7 to
685.3 um; they were not read again.

![vigrel](doc/vigrel_layout.png)

ota2's output common mode after a kick, at the three corners (ota2_block_cm):

![ota2 common-mode step](doc/ota2_cm_step.png)

## Blocks

| cell | view | topology |
|---|---|---|
| bias | xschem, drawn | constant-gm reference (K = 4, rppd in four sections), start-up inverter and kick device, NMOS mirrors for ota1 (10 µA) and ota2 (5 µA), one rppd string for vcm and vcmota with 29 pF of cap_cmim on each |
| clkgen | xschem, drawn | cross-coupled NOR non-overlap generator with rppd/cap_cmim delays (each rppd in four sections), delayed bottom-plate phases and complements, strobe, DAC steering and test gating, reset latch that releases only while clk is high |
| ota1 | xschem, drawn | two-stage Miller, PMOS pair 60/2 µm in its own n-well, cascoded and degenerated NMOS loads, Rz-Cc (5.7 kΩ, 2 pF), resistive CMFB acting on part of the tail |
| sc1 | xschem, drawn | Cs1 6 and Ci1 18 units of 250 fF a side, CMOS input, test and reference switches, NMOS right-plate switches, reset switches |
| integ1 | SPICE, drawn | sc1 and ota1 |
| ota2 | xschem, drawn | ota1's topology at about a third of its current, 40/2 µm pair, cascoded loads, 1.1 MΩ common-mode sense in four sections a side |
| sc2 | xschem, drawn | Cs2, Cr2 and Ci2 of 3, 2 and 12 units of 100 fF a side, CMOS sampling, reference and vcm switches, NMOS right-plate switches, reset switches |
| comparator | xschem, drawn | NMOS-input StrongARM latch, matched buffers, NAND set-reset latch that rst forces low |
| integ2 | SPICE, drawn | sc2 and ota2 |
| vigrel | SPICE | the top, kit devices only (spice/vigrel.spice) |
| vigrel_wired | SPICE | the top with the top-level wire loads and the assemblies' lumped wiring, as the benches run it (spice/vigrel_wired.spice) |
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
says that no picture was drawn. On the clean clone of 1cbb25c, after that
clone's CI build, with an empty HOME and no gnuplot on its PATH, `make sim`
ended with exit 0 in 79 s and printed SNDR 80.60 dB at tt (model, on that
run's block benches) and the spectrum's path.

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
| layout | Magic Tcl scripts of the seven drawn cells, the finger folding of extracted netlists, and the picture script |
| benches | ngspice testbenches, the model and counter testbenches and the command benches |
| measure | Tcl measurement code run after the benches, and the model's run and analysis |
| model | the real-number model and its plots |
| logic | the offset counter |
| flow | the counter's stock-flow script, configuration and constraints |
| signoff | configuration, the copy of the locked limits, the pending list |
| tests | tcltest cases of the measurements, the model, the counter, the finger folding and the datasheet table, and the planted faults |
| doc | datasheet, design notes, design review table, crossing table, model and counter references, pictures |
