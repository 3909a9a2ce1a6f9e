Design notes
============

Failures met while designing, each with its cause and the fix that was kept.
Figures are from the schematic at tt unless a corner is named.

Integrators counted the wrong way
---------------------------------

The first whole-circuit run at level 0.25 saturated within seven clocks. The
first integrator moved by -0.25 V a clock where the loop equations ask for
+0.25 V, and the second integrator was inverted too, which turns the inner
feedback term positive. Cause: with the summing node held by the OTA, the
charge that Cs pushes in during phi2 raises the opposite output, so the
switched-capacitor integrator with cross-coupled Ci inverts. Fix: integ1 and
integ2 export the OTA's negative output as the positive state (ports outp and
outn take the OTA's outn and outp). The feedback through Ci is unchanged.

Poly resistor body left floating
--------------------------------

The kit's rppd symbol ties its body to the global net sub!, which xschem
writes into each subcircuit as a local net. No deck declares it global, so the
body floated: the bias cell drew 183 uA instead of 45 uA with a singular
matrix on sub!, and the OTA outputs sat at vdd. Fix: every rppd body is tied to
vss in the schematic.

Time step collapse on the supply
--------------------------------

With reltol=1e-3 the whole-circuit transient stopped with "timestep too small,
trouble with node vdd" at a clock edge, with or without supply decoupling.
Fix: the modulator benches run Gear integration at reltol=1e-4. The 100 pF of
host-chip decoupling added here behind the 0.5 ohm supply resistance did not
hold at slow_cold, and the modulator benches now take an ideal supply (see the
note on stiff bench nodes below); integ1_settle and integ1_offset keep the
0.5 ohm and 100 pF supply with which their figures were made. A print
step of 1 ns had also capped the internal step at 1 ns; 20 ns lets the step
control follow the edges, and halves the run time.

Comparator hysteresis
---------------------

With the set-reset latch driven straight from the StrongARM outputs, the
latch's input capacitance depended on the stored y, which gave a
state-dependent offset: 0.05 mV inputs gave 4 wrong decisions in 8. Matched
buffers on both outputs fixed it (0 wrong at 0.01 mV).

Comparator tripping both latch inputs
-------------------------------------

The losing StrongARM output sags to about 0.5 V before regeneration ends,
which could set and reset the latch together. The first buffer now has a weak
PMOS, so its threshold sits low and the losing side never trips it.

OTA1 gain at fast_hot
---------------------

Without cascodes on the first-stage loads the DC gain was 57 to 61 dB at
fast_hot, because the NMOS output conductance stays high even at L of 2 to
4 um. Cascoded, degenerated loads give 64.8 dB there (69.6 dB at tt).

False operating point of the AC servo
-------------------------------------

The ideal DC servo of the OTA benches could settle with the summing nodes and
vcmota below ground, where the held-off NMOS switches conduct. A 50 mV clamp in
the servo and a .nodeset on the summing nodes remove that solution.

Clock generator operating point at slow_cold
--------------------------------------------

On its own, the clock generator's DC operating point does not converge at ss
and -40 C: nodes inside gate stacks between two off transistors see only
femtoamp leakage. clkgen_gap therefore ramps vdd under rst and starts from
zero (uic). The whole modulator converges at slow_cold by gmin stepping.

Bias start-up check passing without a start-up device
-----------------------------------------------------

A 10 us supply ramp alone starts the constant-gm core, so a ramp-only bench
still passed with the start-up device removed. bias_startup also starts a
second copy at full supply from the zero-current state, and it takes its
final values from an operating point seeded in the live state. With the
start-up device deleted the figure becomes the whole window (30 us) and the
row fails.

Tight tolerances that stop at clock edges
-----------------------------------------

At the tolerances that the settling and offset figures need (reltol 1e-6,
vntol 1 nV, chgtol 1e-20), integ1_settle first failed its operating point at
slow_cold, and then stopped with "timestep too small" at the first clock edge,
with a singular matrix on the nodes of the bias cell's resistor string. Three
causes were found. An absolute current tolerance of 1e-15 A, which the
figures do not need, made the operating point fail, so abstol stays at its
default. The supply node had no capacitance, so the pseudo-transient
operating point had nothing to hold it, and the host chip's 100 pF of supply
decoupling was added as in the modulator benches. The kit's poly resistors
carry an internal thermal node with no capacitance and no conductance when
self-heating is off, so every node now gets a 1 Tohm and 0.1 fF shunt
(rshunt, cshunt). Both lie far below any real leakage or wire load, and
results with 10 aF and 0.1 fF agreed to 20 nV.

Cost of the offset bench
------------------------

At these tolerances, the first integrator with the clock generator and the
bias takes about 28 s a clock with Gear integration, almost all of it in the
20 ns after each clock edge, where charge must be resolved to 1e-20 C. Thirty
mismatch samples of 36 clocks would have taken about 500 core minutes. The
bench now runs trapezoidal integration (20 s a clock; the integrator output
after six clocks moved by 0.1 uV against Gear), stops after 33 clocks
(32 drift samples are needed), and loads the first integrator with the second
integrator's sampling network instead of the whole second integrator.

Slow tail of the settling at fast_hot
-------------------------------------

At fast_hot the first integrator's output keeps moving after the packet has
settled: 44 uV between 0.48 and 1 us into a long phi2 and 25 uV in the next
microsecond, a tail with a time constant near 0.7 us and about 70 uV in all.
It puts settling_error at 0.0169 %, against 8e-5 % at tt and 0.003 % at
slow_cold, and inside the 0.02 % limit by a small margin. Its source has not
been traced yet. A slow doublet in ota1 and the recovery of the bias cell's
decoupled reference lines (time constants of 0.6 and 0.9 us) both fit it.

Time step collapse on stiff bench nodes at slow_cold
----------------------------------------------------

At slow_cold the 580-clock modulator_dc run stopped with "timestep too small"
twice, on the supply node (0.5 ohm source, 100 pF) at 56.9 us and, with the
supply made ideal, on vrefp (50 ohm source, 40 fF of wire) at 28.3 us of the
negative half. Both runs repeat exactly. Cause: nodes held by a small source
resistance with almost no capacitance, where Newton iteration at a clock edge
kept failing. Fix: the modulator benches take the supply from an ideal source,
give each reference line the host chip's 20 pF of decoupling behind its 50 ohm,
and put a 1 kohm and 10 pF anti-alias filter on each input. The failing
stretch at slow_cold then ran through (62 clocks checked).
