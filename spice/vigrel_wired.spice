* vigrel with the estimated top-level wiring, as the benches run it

.include vigrel.spice

* estimated wire loads of the top level, shared with the integrator benches
.subckt wires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n bit vss
* phase lines from the clock generator across both integrators, about 300 um each
cwp1 p1 vss 40f
cwp2 p2 vss 40f
cwp1d p1d vss 40f
cwp1db p1db vss 40f
cwp2d p2d vss 40f
cwp2db p2db vss 40f
cwdp dp vss 40f
cwdpb dpb vss 40f
cwdn dn vss 40f
cwdnb dnb vss 40f
* input switch controls reach the first integrator only, about 150 um
cwsin sin vss 20f
cwsinb sinb vss 20f
cwscm scm vss 20f
cwscmb scmb vss 20f
* bias and common-mode lines, about 300 um, with 5 fF more on vcm inside
* integ1 and 7 fF inside integ2, read from their extractions
cwib1 ib1 vss 40f
cwib2 ib2 vss 40f
cwvcm vcm vss 52f
cwvcmota vcmota vss 40f
* first integrator outputs: 25 fF of integ1's own assembly, read from its
* extraction, and about 250 um across to the second integrator
cwv1p v1p vss 55f
cwv1n v1n vss 55f
* decision back to the clock generator, about 200 um
cwy bit vss 25f
.ends wires

* the macro with the estimated top-level wiring, as the benches run it
.subckt vigrel_wired vdd vss vinp vinn vrefp vrefn clk rst test bit
xcore vdd vss vinp vinn vrefp vrefn clk rst test bit
+ ib1 ib2 vcm vcmota p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe
+ v1p v1n v2p v2n yb vigrel_core
* second integrator outputs: 20 fF of integ2's own assembly, read from its
* extraction, and about 100 um across to the comparator
cwv2p v2p vss 35f
cwv2n v2n vss 35f
xwires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n bit vss wires
.ends vigrel_wired
