* second integrator: ota2 with its capacitor and switch network

* the switched-capacitor integrator inverts, so the ota's negative output is
* the positive state: ports outp and outn take the ota's outn and outp
.subckt integ2 v1p v1n vrefp vrefn vcm vcmota outp outn p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ibias vdd vss
xsc v1p v1n vrefp vrefn vcm vcmota sp sn outn outp p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst vdd vss sc2
xota sp sn outn outp vcm ibias vdd vss ota2
.ends integ2
