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

RESULTS_TABLE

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
