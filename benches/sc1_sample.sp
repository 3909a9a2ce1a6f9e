cs1 sampling: charge on cs1 after phi1 rises, for a 0.6 V step on each left plate

.param tgap = 3n
.param tphi1 = 103n
.param tend = 1.1u

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmota vcmota 0 {0.22*vdd}
vrefp refp_source 0 {vdd/2 + 0.3}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - 0.3}
rrefn refn_source vrefn 50
vinp inp_source 0 {vdd/2 + 0.3}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - 0.3}
rinn inn_source vinn 1k

* the ota holds its summing nodes and outputs
vsp sp 0 {0.22*vdd}
vsn sn 0 {0.22*vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* phi2 with y low until 100 ns, then phi1 with the input after the gap, from 100 ohm drivers
vp2 p2_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vdn dn_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vdnb dnb_drive 0 pwl(0 0 100n 0 101n {vdd})
vdp dp_drive 0 0
vdpb dpb_drive 0 {vdd}
vp1 p1_drive 0 pwl(0 0 {tphi1} 0 {tphi1 + 1n} {vdd})
vsin sin_drive 0 pwl(0 0 {tphi1} 0 {tphi1 + 1n} {vdd})
vsinb sinb_drive 0 pwl(0 {vdd} {tphi1} {vdd} {tphi1 + 1n} 0)
vscm scm_drive 0 0
vscmb scmb_drive 0 {vdd}
vrst rst_drive 0 0
rp2 p2_drive p2 100
rdn dn_drive dn 100
rdnb dnb_drive dnb 100
rdp dp_drive dp 100
rdpb dpb_drive dpb 100
rp1 p1_drive p1 100
rsin sin_drive sin 100
rsinb sinb_drive sinb 100
rscm scm_drive scm 100
rscmb scmb_drive scmb 100
rrst rst_drive rst 100

xdut vinp vinn vrefp vrefn vcm vcmota sp sn outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst vdd 0 sc1

.options method=gear reltol=1e-6 vntol=1n chgtol=1e-18
.csparam tstart = {tphi1}
.csparam tstop = {tend}
.control
save xdut.lp xdut.rp xdut.ln xdut.rn
tran 0.1n $&tstop 0 0.2n
let vp = v(xdut.lp) - v(xdut.rp)
let vn = v(xdut.ln) - v(xdut.rn)
let errp = abs(vp - vp[length(vp) - 1]) / 0.6
let errn = abs(vn - vn[length(vn) - 1]) / 0.6
meas tran tp when errp = 1e-5 cross = last
meas tran tn when errn = 1e-5 cross = last
let sample_settle_ns = (max(tp, tn) - $&tstart) * 1e9
print sample_settle_ns
.endc
.end
