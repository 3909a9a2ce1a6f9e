ota1 input offset alone, at its operating point in unity differential feedback

vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vcm vcmota bias
xota inp inn outp outn vcm ib1 vdd 0 ota1

* bench-only servo: inputs at vcmota, differential output fed back to the
* inputs with unity gain, so the input difference is the offset within 1/A
binp inp 0 v = v(vcmota) - 0.5*(v(outp) - v(outn))
binn inn 0 v = v(vcmota) + 0.5*(v(outp) - v(outn))

.nodeset v(vcmota)={0.22*vdd} v(vcm)={vdd/2} v(inp)={0.22*vdd} v(inn)={0.22*vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}

.control
op
let offset_mv = (v(inn) - v(inp))*1000
print offset_mv
.endc
.end
