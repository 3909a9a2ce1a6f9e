* vigrel: second-order 1-bit switched-capacitor delta-sigma modulator

.include integ1.spice
.include integ2.spice


* the blocks and their connections, every net a port so that the wired
* wrapper can load the top-level lines
.subckt vigrel_core vdd vss vinp vinn vrefp vrefn clk rst test bit
+ ib1 ib2 vcm vcmota p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe
+ v1p v1n v2p v2n yb
xbias vdd vss ib1 ib2 vcm vcmota bias
xclk clk rst test bit p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd vss clkgen
xint1 vinp vinn vrefp vrefn vcm vcmota v1p v1n p1 p2 sin sinb scm scmb dp dpb dn dnb rst ib1 vdd vss integ1
xint2 v1p v1n vrefp vrefn vcm vcmota v2p v2n p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ib2 vdd vss integ2
xcmp v2p v2n strobe rst bit yb vdd vss comparator
.ends vigrel_core

* the macro: kit devices only, as its layout is checked against
.subckt vigrel vdd vss vinp vinn vrefp vrefn clk rst test bit
xcore vdd vss vinp vinn vrefp vrefn clk rst test bit
+ ib1 ib2 vcm vcmota p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe
+ v1p v1n v2p v2n yb vigrel_core
.ends vigrel
