integ2 alone: settling of the full-scale packet from ideal phase and bias sources, against a long integration phase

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
iib ib 0 5u
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50

* first-integrator output at full scale, 1 kohm standing in for ota1
vv1p v1p_source 0 {vdd/2 + 0.3}
rv1p v1p_source v1p 1k
vv1n v1n_source 0 {vdd/2 - 0.3}
rv1n v1n_source v1n 1k

* phases from 100 ohm drivers: reset, sampling with phi1 and its delayed
* copy, one integration with y low whose delayed phase and dn follow 2 ns later
vrst rst_drive 0 pwl(0 {vdd} 48n {vdd} 49n 0)
vp1 p1_drive 0 pwl(0 {vdd} {thalf - 1.5n} {vdd} {thalf - 0.5n} 0)
vp1d p1d_drive 0 pwl(0 {vdd} {thalf + 0.5n} {vdd} {thalf + 1.5n} 0)
vp1db p1db_drive 0 pwl(0 0 {thalf + 0.5n} 0 {thalf + 1.5n} {vdd})
vp2 p2_drive 0 pwl(0 0 {thalf + 2.5n} 0 {thalf + 3.5n} {vdd} {thalf + 3.5n + tlow} {vdd} {thalf + 4.5n + tlow} 0)
vp2d p2d_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd} {thalf + 5.5n + tlow} {vdd} {thalf + 6.5n + tlow} 0)
vp2db p2db_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} 0 {thalf + 5.5n + tlow} 0 {thalf + 6.5n + tlow} {vdd})
vdn dn_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd} {thalf + 5.5n + tlow} {vdd} {thalf + 6.5n + tlow} 0)
vdnb dnb_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} 0 {thalf + 5.5n + tlow} 0 {thalf + 6.5n + tlow} {vdd})
vdp dp_drive 0 0
vdpb dpb_drive 0 {vdd}
rrst rst_drive rst 100
rp1 p1_drive p1 100
rp1d p1d_drive p1d 100
rp1db p1db_drive p1db 100
rp2 p2_drive p2 100
rp2d p2d_drive p2d 100
rp2db p2db_drive p2db 100
rdn dn_drive dn 100
rdnb dnb_drive dnb 100
rdp dp_drive dp 100
rdpb dpb_drive dpb 100

xint2 v1p v1n vrefp vrefn vcm vcmota v2p v2n p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ib vdd 0 integ2

* comparator input pair, idle between strobes, and the route to it
xcmpp vdd v2p cmptail 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcmpn vdd v2n cmptail 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcmpt cmptail 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xcwp v2p 0 cap_cmim w=4.47u l=4.47u m=1
xcwn v2n 0 cap_cmim w=4.47u l=4.47u m=1

* tolerances as in the first integrator's settling benches
.options method=gear reltol=1e-6 vntol=1n chgtol=1e-20 rshunt=1e12 cshunt=1e-16
.csparam tshort = {tclk + 20n}
.csparam tlong = {thalf + 2u + 20n}
.control
set wr_singlescale
set wr_vecnames
save p2 v2p v2n
tran 0.1n $&tshort 0 0.2n
let v2 = v(v2p) - v(v2n)
wrdata settle_short.txt v(p2) v2
alterparam tlow = 2u
reset
save p2 v2p v2n
tran 0.1n $&tlong 0 0.2n
let v2 = v(v2p) - v(v2n)
wrdata settle_long.txt v(p2) v2
.endc
.end
