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

Every figure below is from the schematic with estimated wire loads. Nothing is
drawn or extracted yet, and the real-number model is not built. The figures
come from the `signoff run` inside `.ci/run` on a clean clone of commit
bdeabf8 (2026-12-23), except ota2_ac, the noise densities, the GBW and the slew
rates, which are printed by `signoff sim signoff/vigrel.toml BENCH --corner
CORNER` runs of the same circuits while designing. The limit column holds the
specification's limit or, for the project's own rows, the design target.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| conversion at -0.75, -0.25, 0, 0.25, 0.75 of full scale, abs(mean - level) | modulator_levels | 0, 0, 0, 0, 0 | not run | not run | 0.02, tt only |
| mean at +0.3 V | modulator_dc | 0.500 | 0.500 | 0.500 | 0.48 to 0.52 |
| mean at -0.3 V | modulator_dc | -0.500 | -0.500 | -0.500 | -0.52 to -0.48 |
| supply power | modulator_dc | 274.8 uW | 150.3 uW | 510.7 uW | 360 uW at tt |
| first-integrator settling error | integ1_settle | 8.0e-5 % | 0.0030 % | 0.0169 % | 0.02 % |
| offset, mean and 3 sigma of 30 mismatch samples | integ1_offset | 0.51 mV, 1.23 mV (-0.72 to 1.74 mV) | | | 3 mV |
| ota1 DC gain | ota1_ac | 69.6 dB | 70.8 dB | 64.8 dB | 60 dB |
| ota1 GBW | ota1_ac | 29.2 MHz | 19.6 MHz | 37.3 MHz | |
| ota1 input noise at 1 kHz, 1 MHz (.noise estimate) | ota1_ac | 110, 16.9 nV/rtHz | 97, 16.3 | 128, 18.0 | |
| ota1 phase margin, phi2 loop | ota1_loop | 92.5 deg | 94.9 deg | 86.1 deg | 60 deg |
| ota1 common-mode loop phase margin | ota1_loop | 65.5 deg | 71.3 deg | 59.0 deg | 45 deg |
| ota1 loop crossover | ota1_loop | 15.0 MHz | 11.0 MHz | 19.1 MHz | |
| ota1 slew rate | ota1_loop | 12.3 V/us | 9.6 V/us | 26.2 V/us | |
| ota2 DC gain | ota2_ac | 58.1 dB | 59.0 dB | 56.2 dB | |
| ota2 phase margin | ota2_loop | 84.0 deg | 87.1 deg | 80.2 deg | 60 deg |
| ota2 common-mode loop phase margin | ota2_loop | 77.3 deg | 79.9 deg | 74.3 deg | 45 deg |
| bias start-up | bias_startup | 0.25 us | 0.42 us | 0.22 us | 10 us |
| non-overlap gap | clkgen_gap | 3.36 ns | 4.65 ns | 2.71 ns | 1 ns |
| comparator decision for 0.5 mV | comparator_decide | 1.28 ns | 1.97 ns | 0.99 ns | 20 ns |

The whole circuit simulates at about 3.2 s a clock on one ngspice thread at tt
(30 clocks in 96 s, reltol 1e-4), so a 288-clock run takes about 16 minutes,
and `.ci/run` took 89 minutes on 8 cores (signoff 86 minutes), far longer than the 30 minutes
aimed at. The 30 offset samples and the three 580-clock modulator_dc runs take
most of it. The first
integrator at the tolerances of the settling and offset benches takes about
20 s a clock. The transistor-level spectrum (`make spectrum`, 8192 coherent
clocks at -6 dBFS and 2 kHz) has not been run: it needs about 8 hours on one
thread.

ota1's slew rate is below the 20 V/us that the plan asked for at slow_cold,
because the constant-gm bias gives 6 uA there instead of 10 uA. The settling
row is met at slow_cold all the same (0.0030 %). The rows that are not built
yet, and every figure not yet met, stand in signoff/pending.

## Blocks

| cell | view | topology |
|---|---|---|
| bias | xschem | constant-gm reference (K = 4, rppd), start-up inverter and kick device, NMOS mirrors for ota1 (10 µA) and ota2 (5 µA), one rppd string for vcm and vcmota with 29 pF of cap_cmim on each |
| clkgen | xschem | cross-coupled NOR non-overlap generator with rppd/cap_cmim delays, delayed bottom-plate phases and complements, strobe, DAC steering and test gating, reset latch that releases only while clk is high |
| ota1 | xschem | two-stage Miller, PMOS pair 60/2 µm in its own n-well, cascoded and degenerated NMOS loads, Rz-Cc (5.7 kΩ, 2 pF), resistive CMFB acting on part of the tail |
| sc1 | xschem | Cs1 1.5 pF, Ci1 4.5 pF a side, CMOS input, test and reference switches, NMOS right-plate switches, reset switches |
| ota2 | xschem | ota1's topology without the cascodes, about a third of its current |
| sc2 | xschem | Cs2 0.3 pF, Cr2 0.2 pF, Ci2 1.2 pF a side |
| comparator | xschem | NMOS-input StrongARM latch, matched buffers, NAND set-reset latch that rst forces low |
| integ1, integ2, vigrel | SPICE | the levels above, with estimated wire loads |

Departures from the plan: ota1's common-mode feedback acts on a share of the
tail rather than on the loads, because that gives the common-mode loop the
bandwidth that settling at slow_cold needs, and its loads are cascoded, because
without them the gain at fast_hot was 57 to 61 dB. Both integrators reset
their summing nodes to vcmota and their outputs to vcm while rst is high, so
every run and every mismatch sample starts from a defined zero state. The
integrators invert, so each exports its OTA's negative output as the positive
state.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog input | ±0.6 V differential full scale, common mode vdd/2 |
| vrefp, vrefn | analog input | 0.6 V differential reference, common mode vdd/2 |
| clk | input | 2.048 MHz master clock, 50 % duty |
| rst | input | high holds y low, the phases idle (phi1 on) and both integrators at zero |
| test | input | high: Cs1 samples vcm on both sides |
| bit | output | 1 when v2 > 0, valid from 20 ns after the rising edge of phi1 until the next one |

## Use

```
make          # netlists every xschem cell into build/
make check    # measurement tests, then signoff run on every configuration in signoff/
make sim      # the whole modulator at tt: five-level transfer and power
```

CI runs `bash .ci/run`, which calls `make check`.

The tools needed are ngspice 45 with the kit's OSDI models, xschem 3.4, Tcl 8.6
with tcltest, GNU make, the IHP SG13G2 kit under $PDK_ROOT, and signoff, the
project's sign-off command. Only a last line of SIGNOFF PASS from signoff is
signed off: SIGNOFF OPEN means that every failing item stands in
signoff/pending. Every package the project uses was served.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the leaf cells |
| spice | hand-written levels: integ1, integ2 and the vigrel top |
| benches | ngspice testbenches, one for each figure that signoff judges |
| measure | Tcl measurement code run after the benches |
| signoff | configuration, the copy of the locked limits, the pending list |
| tests | tcltest cases, planted faults |
| doc | design notes and the design review table |
