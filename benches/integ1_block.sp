integ1 alone: settling of the full-scale packet from ideal phase and bias sources, against a long integration phase

.param tclk = 488.28125n
.param thalf = {tclk/2}
.param tlow = {tclk/2 - 6n}

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
* bias outputs with the decoupling of the bias cell
vcm vcm_source 0 {vdd/2}
rcm vcm_source vcm 50
ccm vcm 0 29p
vcmota vcmota_source 0 {0.22*vdd}
rcmota vcmota_source vcmota 50
ccmota vcmota 0 29p
iib ib 0 10u
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50
vinp inp_source 0 {vdd/2 + 0.3}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - 0.3}
rinn inn_source vinn 1k

* phases from 100 ohm drivers: reset, sampling with phi1 and its delayed copy, one integration with y low
vrst rst_drive 0 pwl(0 {vdd} 48n {vdd} 49n 0)
vp1 p1_drive 0 pwl(0 {vdd} {thalf - 1.5n} {vdd} {thalf - 0.5n} 0)
vsin sin_drive 0 pwl(0 {vdd} {thalf + 0.5n} {vdd} {thalf + 1.5n} 0)
vsinb sinb_drive 0 pwl(0 0 {thalf + 0.5n} 0 {thalf + 1.5n} {vdd})
vp2 p2_drive 0 pwl(0 0 {thalf + 2.5n} 0 {thalf + 3.5n} {vdd} {thalf + 3.5n + tlow} {vdd} {thalf + 4.5n + tlow} 0)
vdn dn_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd} {thalf + 5.5n + tlow} {vdd} {thalf + 6.5n + tlow} 0)
vdnb dnb_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} 0 {thalf + 5.5n + tlow} 0 {thalf + 6.5n + tlow} {vdd})
vdp dp_drive 0 0
vdpb dpb_drive 0 {vdd}
vscm scm_drive 0 0
vscmb scmb_drive 0 {vdd}
rrst rst_drive rst 100
rp1 p1_drive p1 100
rsin sin_drive sin 100
rsinb sinb_drive sinb 100
rp2 p2_drive p2 100
rdn dn_drive dn 100
rdnb dnb_drive dnb 100
rdp dp_drive dp 100
rdpb dpb_drive dpb 100
rscm scm_drive scm 100
rscmb scmb_drive scmb 100

xint1 vinp vinn vrefp vrefn vcm vcmota v1p v1n p1 p2 sin sinb scm scmb dp dpb dn dnb rst ib vdd 0 integ1

* second integrator's open sampling switch and wire at each output
.subckt sample_load out vdd vss vcm
xsn out vss vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsp out vdd vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcw out vss cap_cmim w=5.77u l=5.77u m=1
.ends
xloadp v1p vdd 0 vcm sample_load
xloadn v1n vdd 0 vcm sample_load

* tolerances as in the system settling bench, for errors of tens of nV
.options method=gear reltol=1e-6 vntol=1n chgtol=1e-20 rshunt=1e12 cshunt=1e-16
.csparam tshort = {tclk + 20n}
.csparam tlong = {thalf + 2u + 20n}
.control
set wr_singlescale
set wr_vecnames
save p2 v1p v1n
tran 0.1n $&tshort 0 0.2n
let v1 = v(v1p) - v(v1n)
wrdata settle_short.txt v(p2) v1
alterparam tlow = 2u
reset
save p2 v1p v1n
tran 0.1n $&tlong 0 0.2n
let v1 = v(v1p) - v(v1n)
wrdata settle_long.txt v(p2) v1
.endc
.end
