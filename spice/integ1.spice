* first integrator: ota1 with its capacitor and switch network

* the switched-capacitor integrator inverts, so the ota's negative output is
* the positive state: ports outp and outn take the ota's outn and outp
.subckt integ1 vinp vinn vrefp vrefn vcm vcmota outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst ibias vdd vss
xsc vinp vinn vrefp vrefn vcm vcmota sp sn outn outp p1 p2 sin sinb scm scmb dp dpb dn dnb rst vdd vss sc1
xota sp sn outn outp vcm ibias vdd vss ota1
.ends integ1
