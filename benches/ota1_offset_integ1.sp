ota1 input offset alone, with the mismatch draws that ota1 takes in integ1_offset

vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vcm vcmota bias

* unpowered clock generator and capacitor network, instantiated in the order
* of integ1_offset only because ngspice draws the mismatch of each device in
* netlist order: ota1 then gets the same draws for a seed as in that bench
xclk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkgen
xsc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sc1
xota inp inn outp outn vcm ib1 vdd 0 ota1

* bench-only servo, as in ota1_offset
binp inp 0 v = v(vcmota) - 0.5*(v(outp) - v(outn))
binn inn 0 v = v(vcmota) + 0.5*(v(outp) - v(outn))

.nodeset v(vcmota)={0.22*vdd} v(vcm)={vdd/2} v(inp)={0.22*vdd} v(inn)={0.22*vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}

* the unpowered cells leave nodes with only capacitors on them
.options rshunt=1e12

.control
op
let offset_mv = (v(inn) - v(inp))*1000
print offset_mv
.endc
.end
