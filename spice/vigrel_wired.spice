* vigrel with its top-level wiring lumped, as the benches run it

.include vigrel.spice

* Top-level wiring of the drawn macro, read from its extraction less the
* blocks' own, every capacitance of a net to ground and to other nets lumped
* to vss. The assemblies' own wiring is added where the configuration lists
* only their leaves: 5 fF on vcm and 25 fF on each output inside integ1,
* 7 fF on vcm and 20 fF on each output inside integ2.
.subckt wires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n bit vss
* phases and steering, clock generator to both integrators
cwp1 p1 vss 85.5f
cwp2 p2 vss 84.4f
cwp1d p1d vss 27.4f
cwp1db p1db vss 32.5f
cwp2d p2d vss 19.2f
cwp2db p2db vss 19.2f
cwdp dp vss 121.5f
cwdpb dpb vss 123.8f
cwdn dn vss 124.9f
cwdnb dnb vss 114.3f
* input switch controls, first integrator only
cwsin sin vss 102.0f
cwsinb sinb vss 102.2f
cwscm scm vss 51.3f
cwscmb scmb vss 74.4f
* bias and common-mode lines
cwib1 ib1 vss 145.8f
cwib2 ib2 vss 106.4f
cwvcm vcm vss 264.3f
cwvcmota vcmota vss 301.1f
* first integrator outputs to the second integrator
cwv1p v1p vss 134.9f
cwv1n v1n vss 136.5f
* decision back to the clock generator
cwy bit vss 15.1f
.ends wires

* lines that only the whole macro has
.subckt top_wires vrefp vrefn rst strobe v2p v2n vss
cwvrefp vrefp vss 249.4f
cwvrefn vrefn vss 250.1f
cwrst rst vss 130.1f
cwstrobe strobe vss 24.9f
* second integrator outputs to the comparator
cwv2p v2p vss 71.8f
cwv2n v2n vss 73.6f
.ends top_wires

* the macro with its top-level wiring, as the benches run it
.subckt vigrel_wired vdd vss vinp vinn vrefp vrefn clk rst test bit
xcore vdd vss vinp vinn vrefp vrefn clk rst test bit
+ ib1 ib2 vcm vcmota p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe
+ v1p v1n v2p v2n yb vigrel_core
xwires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n bit vss wires
xtop vrefp vrefn rst strobe v2p v2n vss top_wires
.ends vigrel_wired
