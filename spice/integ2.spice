* second integrator: ota2 with its capacitor and switch network

* the switched-capacitor integrator inverts, so the ota's negative output is
* the positive state: ports outp and outn take the ota's outn and outp
.subckt integ2 v1p v1n vrefp vrefn vcm vcmota outp outn p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ibias vdd vss
xsc v1p v1n vrefp vrefn vcm vcmota sp sn outn outp p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst vdd vss sc2
xota sp sn outn outp vcm ibias vdd vss ota2

* estimated wire loads
cwsp sp vss 5f
cwsn sn vss 5f
* outputs to ci2 and across to the comparator, about 100 um
cwop outp vss 20f
cwon outn vss 20f
.ends integ2
