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
              │ integ1       ├───►│ integ2       ├───►│ comparator ├──┬─► bit
 vrefp, vrefn►│ sc1 + ota1   │    │ sc2 + ota2   │    │ StrongARM  │  │
              └──────▲───────┘    └──────▲───────┘    │ + SR latch │  │
                     │ dp, dn            │ dp, dn     └────────────┘  │
 clk, rst, test ─►┌──┴───────────────────┴──────────────────────────┐ │
                  │ clkgen: non-overlap phases, strobe, DAC steering│◄┘
                  └─────────────────────────────────────────────────┘
                  bias: constant-gm currents, vcm = vdd/2, vcmota ≈ 0.21 vdd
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

The first integrator (ota1, sc1 and their assembly integ1) is drawn and
extracted. Every row of the modulator configuration that uses ota1 or sc1
simulates their extracted netlists (capacitance only), and every other block
is its schematic with estimated wire loads. ota1's netlist there is Magic's
with its identical parallel fingers folded into one instance with m and its
shorted dummies dropped (layout/reduce.tcl). The SNDR rows are judged on the
real-number model, whose parameters come from ota1_ac, ota1_loop and ota2_ac
run at the same corner inside its own bench.

The table below holds every row of the modulator configuration and of the
three drawn cells' configurations, with its least and greatest value over
tt, slow_cold and fast_hot and its value at tt. RESULTS_RUN

RESULTS_TABLE

The stretch row (84 dB) is printed and gates nothing. The ota1 noise row is
the one row not met, and it stands in signoff/pending (below).

### SNDR by cause

model_sndr runs the model for 65536 clocks with a coherent 2 kHz tone at
-6 dBFS and splits the in-band noise by cause with extra runs.

SNDR_TABLE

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
and (pi/2) fc. The row misses its 13.4 uV at fast_hot (NOISE_FIGURES).
Four sizings were tried. The last, a 180/2 um pair with 2.4 pF Miller
capacitors, drawn and extracted, met the row with 11.64 uV at fast_hot, but
its settling after slewing rang, and the model's settling law then
disagreed with the extracted first integrator by 77 % at slow_cold against
the 25 % of the locked agreement row. ota1 therefore keeps its 60/2 um pair
and 2 pF, and the noise row stays pending with its best figure. The model
carries the measured noise, and the SNDR row is met with it. Chopping the
first stage is the remaining remedy. The design notes give the runs.

### Offset

OFFSET_TEXT

### Offset counter

offset_counter (logic/offset_counter.sv) waits 64 clocks after start, sums
4096 bits and holds code = ones - 2048 with done high. Its testbench runs
nine model and counter pairs in test mode, and its reset test drives X on
every input but rst_n. The stock OpenROAD flow for ihp-sg13g2 at 2.048 MHz,
with slow and fast Liberty corners and a 5 % derate, routes it without
violation. COUNTER_TEXT The kit's global density and coverage rules are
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
| ota1's input pair 0.2 um long instead of 2 um, schematic and layout | tests/faults/ota1_pair_short.patch | sndr, through the model |
| the counter's window typed as 4095 samples | tests/faults/counter_window.patch | counter_bench |

On patched copies outside CI, the short pair gave 77.6, 78.6 and 76.3 dB at
tt, slow_cold and fast_hot against 80.2, 81.5 and 79.7 dB without it (commit
09fd02e), and the window fault gave 729 failed checks (commit b9b8315).
FAULT_TEXT

### CI time

CI_TEXT

## Layout

Each drawn cell is one Magic Tcl script under layout/, run by `make` with
the kit's device generators. `make plots` draws the pictures in doc/ from
the GDS with KLayout. Areas and check results are from the clean-clone run.

| cell | size | area | DRC | LVS |
|---|---|---|---|---|
| ota1 | 166.8 x 182.1 um | 30,384 um2 | clean | match |
| sc1 | 139.3 x 350.9 um | 48,876 um2 | clean | match |
| integ1 | 319.9 x 401.0 um | 128,373 um2 | clean | match |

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

Each drawn cell has its own configuration of kind analog, with one row that
its layout can move: ota1's phase margin alone between Cs1 and Ci1 with an
ideal bias (at least 60 deg), sc1's input sampling settling (at most
118 ns) and integ1's own settling error with ideal phases (at most 0.02 %).
In the clean-clone run their worst extracted figures over tt, slow_cold and fast_hot were 69.7 deg, 49.0 ns and 0.00074 %, with 1,234 fF, 1,959 fF and 3,243 fF of extracted wiring. The planted layout fault types one Ci1 unit of the array as a Cs1
unit, and sc1's LVS catches it.

![ota1](doc/ota1_layout.png) ![sc1](doc/sc1_layout.png) ![integ1](doc/integ1_layout.png)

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
make                # netlists every xschem cell and draws ota1, sc1 and integ1 into build/
make check          # tests, then signoff run on every configuration in signoff/
make sim            # the model at tt with that run's block benches: SNDR and spectrum in build/sim
make sim-transistor # the whole modulator on transistors at tt: five-level transfer and power
make plots          # layout, model and circuit pictures in doc/ (gnuplot)
make datasheet      # the datasheet's row table from the last signoff run
make crossings      # each block's shortest bench at the crossings, outside CI
make offset-folding # ota1's offset alone on the folded and on Magic's netlist, outside CI
make testmode       # transistor-level test mode through the counter, hours on one thread
make spectrum       # transistor-level spectrum, 8192 clocks, hours on one thread
```

CI runs `bash .ci/run`, which calls `make check`.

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
