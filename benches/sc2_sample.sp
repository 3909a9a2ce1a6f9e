cs2 and cr2 sampling: charge on both after phi1 rises, for a 0.6 V differential first-integrator output held by ota1

.param tphi1 = 103n
.param tend = 1.1u

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmota vcmota 0 {0.22*vdd}
vrefp refp_source 0 {vdd/2 + 0.3}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - 0.3}
rrefn refn_source vrefn 50

* ota1 holds v1 in phi1 across ci1, with the 0.93 pf its summing nodes
* carry and an ideal 10 ua bias. The 1 gohm pairs only set the dc state
* (v1 at 0.6 v differential, summing nodes at vcmota) and act after
* milliseconds.
ibias1 ibias1 0 10u
xota1 sum1p sum1n v1p v1n vcm ibias1 vdd 0 ota1
cip sum1p v1n 4.5p
cin sum1n v1p 4.5p
cpp sum1p 0 0.93p
cpn sum1n 0 0.93p
rfp v1n sum1p 1g
rfn v1p sum1n 1g
vholdp holdp 0 {0.44*vdd - (vdd/2 - 0.3)}
vholdn holdn 0 {0.44*vdd - (vdd/2 + 0.3)}
rholdp holdp sum1p 1g
rholdn holdn sum1n 1g

* the ota holds its summing nodes and outputs
vsp sp 0 {0.22*vdd}
vsn sn 0 {0.22*vdd}
vout2p out2p 0 {vdd/2}
vout2n out2n 0 {vdd/2}

* phi2 with y low until 100 ns, then phi1 after the gap and its delayed
* copy 2 ns later, from 100 ohm drivers
vp2 p2_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vp2d p2d_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vp2db p2db_drive 0 pwl(0 0 100n 0 101n {vdd})
vdn dn_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vdnb dnb_drive 0 pwl(0 0 100n 0 101n {vdd})
vdp dp_drive 0 0
vdpb dpb_drive 0 {vdd}
vp1 p1_drive 0 pwl(0 0 {tphi1} 0 {tphi1 + 1n} {vdd})
vp1d p1d_drive 0 pwl(0 0 {tphi1 + 2n} 0 {tphi1 + 3n} {vdd})
vp1db p1db_drive 0 pwl(0 {vdd} {tphi1 + 2n} {vdd} {tphi1 + 3n} 0)
vrst rst_drive 0 0
rp2 p2_drive p2 100
rp2d p2d_drive p2d 100
rp2db p2db_drive p2db 100
rdn dn_drive dn 100
rdnb dnb_drive dnb 100
rdp dp_drive dp 100
rdpb dpb_drive dpb 100
rp1 p1_drive p1 100
rp1d p1d_drive p1d 100
rp1db p1db_drive p1db 100
rrst rst_drive rst 100

xdut v1p v1n vrefp vrefn vcm vcmota sp sn out2p out2n p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst vdd 0 sc2

.options method=gear reltol=1e-6 vntol=1n chgtol=1e-18
.csparam tstart = {tphi1}
.csparam tstop = {tend}
.control
save xdut.lp xdut.rp xdut.ln xdut.rn xdut.lrp xdut.lrn
tran 0.1n $&tstop 0 0.2n

* each left plate moves 0.3 V: cs2 from vcm to v1, cr2 from a reference to vcm
let vsp = v(xdut.lp) - v(xdut.rp)
let vsn = v(xdut.ln) - v(xdut.rn)
let vrp = v(xdut.lrp) - v(xdut.rp)
let vrn = v(xdut.lrn) - v(xdut.rn)
let errsp = abs(vsp - vsp[length(vsp) - 1]) / 0.3
let errsn = abs(vsn - vsn[length(vsn) - 1]) / 0.3
let errrp = abs(vrp - vrp[length(vrp) - 1]) / 0.3
let errrn = abs(vrn - vrn[length(vrn) - 1]) / 0.3
meas tran tsp when errsp = 1e-4 cross = last
meas tran tsn when errsn = 1e-4 cross = last
meas tran trp when errrp = 1e-4 cross = last
meas tran trn when errrn = 1e-4 cross = last
let sample_settle_ns = (max(max(tsp, tsn), max(trp, trn)) - $&tstart) * 1e9

* the same to 1e-5, printed for the record
meas tran tsp5 when errsp = 1e-5 cross = last
meas tran tsn5 when errsn = 1e-5 cross = last
meas tran trp5 when errrp = 1e-5 cross = last
meas tran trn5 when errrn = 1e-5 cross = last
let settle_1e5_ns = (max(max(tsp5, tsn5), max(trp5, trn5)) - $&tstart) * 1e9
print sample_settle_ns settle_1e5_ns
.endc
.end
