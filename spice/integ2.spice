* second integrator: ota2 with its capacitor and switch network

.subckt integ2 v1p v1n vrefp vrefn vcm vcmota outp outn p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ibias vdd vss
xsc v1p v1n vrefp vrefn vcm vcmota sp sn outp outn p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst vdd vss sc2
xota sp sn outp outn vcm ibias vdd vss ota2

* estimated wire loads
cwsp sp vss 5f
cwsn sn vss 5f
* outputs to ci2 and across to the comparator, about 100 um
cwop outp vss 20f
cwon outn vss 20f
.ends integ2
