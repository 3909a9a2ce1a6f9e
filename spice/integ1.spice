* first integrator: ota1 with its capacitor and switch network

* the switched-capacitor integrator inverts, so the ota's negative output is
* the positive state: ports outp and outn take the ota's outn and outp
.subckt integ1 vinp vinn vrefp vrefn vcm vcmota outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst ibias vdd vss
xsc vinp vinn vrefp vrefn vcm vcmota sp sn outn outp p1 p2 sin sinb scm scmb dp dpb dn dnb rst vdd vss sc1
xota sp sn outn outp vcm ibias vdd vss ota1

* estimated wire loads
* summing nodes: short and shielded, about 40 um of metal 2 from the array to the pair
cwsp sp vss 8f
cwsn sn vss 8f
* outputs run back over the array to ci1 and on to the second integrator, about 150 um
cwop outp vss 30f
cwon outn vss 30f
* input and reference feeds along the array edge, about 200 um each
cwip vinp vss 40f
cwin vinn vss 40f
cwrp vrefp vss 40f
cwrn vrefn vss 40f
.ends integ1
