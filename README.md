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
simulates their extracted netlists (capacitance only); every other block is
its schematic with estimated wire loads. ota1's netlist there is Magic's
with its identical parallel fingers folded into one instance with m and its
shorted dummies dropped (layout/reduce.tcl). That gives the same nominal
figures with about a quarter fewer device evaluations, but a smaller offset
spread under mismatch than Magic's netlist, for a reason not yet found; the
offset table gives both, and the design notes give the comparison. The
real-number model, the offset counter and its flow are not built yet and
stand in signoff/pending.

Extracted figures come from the `signoff run` inside `.ci/run` on a clean
clone of commit 16c264d (2026-12-23) with an empty HOME. Schematic figures
come from `signoff sim signoff/vigrel.toml ota1_ac ota1_loop integ1_settle
--schematic` on the circuits of commit 044159d, which lacked the 55 fF of v1
wiring a side that the top level now carries (integ1_settle on the extracted
netlist moved from 0.00027 % to 0.00028 % at tt with it). The limit column
holds the specification's limit or, for the project's own rows, the design
target.

### First integrator, schematic against extracted

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| settling error, schematic | integ1_settle | 6.7e-7 % | 0.0027 % | 0.00031 % | 0.02 % |
| settling error, extracted | integ1_settle | 0.00028 % | 0.0020 % | 0.00037 % | 0.02 % |
| ota1 DC gain, schematic | ota1_ac | 69.6 dB | 70.8 dB | 64.8 dB | 60 dB |
| ota1 DC gain, extracted | ota1_ac | 69.6 dB | 70.8 dB | 64.8 dB | 60 dB |
| ota1 phase margin, schematic | ota1_loop | 92.5 deg | 94.9 deg | 86.1 deg | 60 deg |
| ota1 phase margin, extracted | ota1_loop | 89.4 deg | 92.3 deg | 82.6 deg | 60 deg |
| ota1 common-mode phase margin, schematic | ota1_loop | 65.5 deg | 71.3 deg | 59.0 deg | 45 deg |
| ota1 common-mode phase margin, extracted | ota1_loop | 66.4 deg | 70.8 deg | 61.1 deg | 45 deg |
| ota1 loop crossover, schematic | ota1_loop | 15.0 MHz | 11.0 MHz | 19.1 MHz | |
| ota1 loop crossover, extracted | ota1_loop | 14.8 MHz | 10.9 MHz | 18.6 MHz | |
| ota1 slew rate, extracted | ota1_loop | 12.3 V/us | 8.9 V/us | 27.1 V/us | |
| ota1 in-band noise (.noise estimate), schematic | ota1_ac | 17.1 uV | 14.6 uV | 20.4 uV | 13.4 uV, open |
| ota1 in-band noise (.noise estimate), extracted | ota1_ac | 17.0 uV | 14.5 uV | 20.2 uV | 13.4 uV, open |

The half-scale and offset rows were not rerun on the schematic of the final
circuits. On the schematic before the output-short reset, modulator_dc gave
0.508 and modulator_dc_neg -0.500 at tt, and 30 offset samples gave a mean of
0.64 mV with 3 sigma of 1.76 mV.

### Whole modulator, first integrator extracted

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| conversion at -0.75, -0.25, 0, 0.25, 0.75 of full scale, abs(mean - level) | modulator_levels | 0.0078, 0.0078, 0, 0.0078, 0 (in level order) | not run | not run | 0.02, tt only |
| mean at +0.3 V | modulator_dc | 0.508 | 0.500 | 0.508 | 0.48 to 0.52 |
| mean at -0.3 V | modulator_dc_neg | -0.492 | -0.500 | -0.508 | -0.52 to -0.48 |
| supply power | modulator_dc | 277.0 uW | 151.0 uW | 515.8 uW | 360 uW at tt |
| offset, mean and 3 sigma of 30 mismatch samples, folded ota1 (signed off) | integ1_offset | -0.02 mV, 1.04 mV (-1.05 to 1.02 mV) | | | 3 mV |
| offset, the same on Magic's unfolded ota1 (`signoff sim`, outside CI) | integ1_offset | -0.07 mV, 1.89 mV (-1.96 to 1.83 mV) | | | 3 mV |

### Other blocks, schematic, from the same clean-clone run

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| ota2 DC gain | ota2_ac | 73.0 dB | 73.5 dB | 64.8 dB | 60 dB |
| ota2 phase margin | ota2_loop | 84.7 deg | 89.5 deg | 77.9 deg | 60 deg |
| ota2 common-mode loop phase margin | ota2_loop | 70.7 deg | 69.9 deg | 68.9 deg | 45 deg |
| ota2 slew rate | ota2_loop | 6.4 V/us | 4.1 V/us | 11.4 V/us | |
| bias start-up | bias_startup | 0.25 us | 0.43 us | 0.23 us | 10 us |
| non-overlap gap | clkgen_gap | 3.36 ns | 4.65 ns | 2.71 ns | 1 ns |
| comparator decision for 0.5 mV | comparator_decide | 1.28 ns | 1.97 ns | 0.99 ns | 20 ns |

Every block's shortest bench was also run at seven crossings of process,
supply, temperature and passives; the table is in doc/crossings.rst. The
tolerance study of the settling and offset benches is in the design notes.

### Noise

ota1's in-band noise referred to the modulator input is 17.0 uV at tt and
20.2 uV at fast_hot (extracted, .noise estimate), against the 13.4 uV that
quantization and kT/C leave for 80 dB at -6 dBFS. About 88 % of its noise
power at 1 kHz is flicker of the PMOS input pair. Three attempts at sizing
(wider pair, larger Miller capacitors with more current, more load
degeneration) did not meet the target within the power row, so the row
stays open with its best figure. Chopping the first stage is the remaining
remedy.

### CI time

`.ci/run` on a clean clone of commit 16c264d took 37 minutes on 8 cores
(2216 s) with an empty HOME, against 63 minutes (3786 s) for commit 044159d.
A second clean-clone run, of 44a8288 (documentation changes only since
16c264d), took 2232 s and gave the same figures.
The three drawn cells' configurations take about a minute and the modulator
configuration the rest. Its eleven whole-modulator runs set the time: the
three modulator_dc runs took 17 to 18 minutes each with eight runs sharing
the machine, and the three modulator_dc_neg runs wait for them. In the run
of 044159d each took about 35 minutes. Two changes came between: ota1's
extracted fingers are folded, and the modulator benches set abstol to 1 nA
(both in the design notes). The share of the tolerance was not measured
apart. For the folding, a 40-clock modulator_dc run at tt took 365 s on
Magic's netlist and 307 s on the folded one with twelve runs sharing the
machine, and 230 s against 172 s (5.8 against 4.3 s a clock) with two runs
and a first version of the folding that used ng. The design notes give
these runs. The cheaper tolerances of integ1_settle and integ1_offset cut
those two benches by about 4 and 4.6 times (tolerance table in the design
notes). About 270 core-minutes of simulation went into this run, so a
2-core machine would need two to two and a half hours; that was estimated
from these run times, not run.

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
make            # netlists every xschem cell and draws ota1, sc1 and integ1 into build/
make check      # measurement tests, then signoff run on every configuration in signoff/
make sim        # the whole modulator at tt: five-level transfer and power
make plots      # layout pictures in doc/
make crossings  # each block's shortest bench at the crossings, outside CI
make spectrum   # transistor-level spectrum, 8192 clocks, hours on one thread
```

CI runs `bash .ci/run`, which calls `make check`.

The tools needed are ngspice 45 with the kit's OSDI models, xschem 3.4, Magic
8.3 with the kit's technology, Netgen, KLayout with its Python module
($PYTHON_EXE), Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 kit under
$PDK_ROOT, and signoff, the project's sign-off command. Only a last line of SIGNOFF PASS from signoff is
signed off: SIGNOFF OPEN means that every failing item stands in
signoff/pending. Every package the project uses was served.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | hand-written levels: integ1, integ2 and the vigrel top |
| layout | Magic Tcl scripts of ota1, sc1 and integ1, the finger folding of extracted netlists, and the picture script |
| benches | ngspice testbenches, one for each figure that signoff judges |
| measure | Tcl measurement code run after the benches |
| signoff | configuration, the copy of the locked limits, the pending list |
| tests | tcltest cases of the measurements and the finger folding, planted faults |
| doc | design notes, the design review table, the crossing table and the layout pictures |
