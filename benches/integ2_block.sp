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
.param v1 = 0.3 v1sign = 1
vv1p v1p_source 0 {vdd/2 + v1sign*v1}
rv1p v1p_source v1p 1k
vv1n v1n_source 0 {vdd/2 - v1sign*v1}
rv1n v1n_source v1n 1k

* phases from 100 ohm drivers: reset, sampling with phi1 and its delayed
* copy, one integration whose delayed phase and dn (y low) or dp (y high)
* follow 2 ns later
.param yhigh = 0
vrst rst_drive 0 pwl(0 {vdd} 48n {vdd} 49n 0)
vp1 p1_drive 0 pwl(0 {vdd} {thalf - 1.5n} {vdd} {thalf - 0.5n} 0)
vp1d p1d_drive 0 pwl(0 {vdd} {thalf + 0.5n} {vdd} {thalf + 1.5n} 0)
vp1db p1db_drive 0 pwl(0 0 {thalf + 0.5n} 0 {thalf + 1.5n} {vdd})
vp2 p2_drive 0 pwl(0 0 {thalf + 2.5n} 0 {thalf + 3.5n} {vdd} {thalf + 3.5n + tlow} {vdd} {thalf + 4.5n + tlow} 0)
vp2d p2d_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd} {thalf + 5.5n + tlow} {vdd} {thalf + 6.5n + tlow} 0)
vp2db p2db_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} 0 {thalf + 5.5n + tlow} 0 {thalf + 6.5n + tlow} {vdd})
vdn dn_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd*(1 - yhigh)} {thalf + 5.5n + tlow} {vdd*(1 - yhigh)} {thalf + 6.5n + tlow} 0)
vdnb dnb_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} {vdd*yhigh} {thalf + 5.5n + tlow} {vdd*yhigh} {thalf + 6.5n + tlow} {vdd})
vdp dp_drive 0 pwl(0 0 {thalf + 4.5n} 0 {thalf + 5.5n} {vdd*yhigh} {thalf + 5.5n + tlow} {vdd*yhigh} {thalf + 6.5n + tlow} 0)
vdpb dpb_drive 0 pwl(0 {vdd} {thalf + 4.5n} {vdd} {thalf + 5.5n} {vdd*(1 - yhigh)} {thalf + 5.5n + tlow} {vdd*(1 - yhigh)} {thalf + 6.5n + tlow} {vdd})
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
* Packets of a2 = 1/4 and b = 2/3 with v1 and the reference taken a side.
* Each y state also runs with v1 reversed, so that the constant charge that
* every packet adds whatever its inputs (packet_offset_mv) drops out of the
* coefficient check.
.param a2 = 0.25 b = {2/3}
.csparam tshort = {tclk + 20n}
.csparam tlong = {thalf + 2u + 20n}
.csparam p2_half = {vdd/2}
.csparam packet_low = {2*(a2*v1 + a2*b*vref/2)}
.csparam packet_high = {2*(a2*v1 - a2*b*vref/2)}
.csparam v1_side = {v1}
.csparam vref_side = {vref/2}
.control
set wr_singlescale
set wr_vecnames
save p2 v2p v2n
tran 0.1n $&tshort 0 0.2n
let v2 = v(v2p) - v(v2n)
wrdata settle_short.txt v(p2) v2
meas tran low_start find v2 when v(p2)=$&p2_half rise=1
meas tran low_end find v2 when v(p2)=$&p2_half fall=1
let low = low_end - low_start
set low = "$&low"

alterparam yhigh = 1
reset
save p2 v2p v2n
tran 0.1n $&tshort 0 0.2n
let v2 = v(v2p) - v(v2n)
meas tran high_start find v2 when v(p2)=$&p2_half rise=1
meas tran high_end find v2 when v(p2)=$&p2_half fall=1
let high = high_end - high_start
set high = "$&high"

alterparam v1sign = -1
reset
save p2 v2p v2n
tran 0.1n $&tshort 0 0.2n
let v2 = v(v2p) - v(v2n)
meas tran high_reversed_start find v2 when v(p2)=$&p2_half rise=1
meas tran high_reversed_end find v2 when v(p2)=$&p2_half fall=1
let high_reversed = high_reversed_end - high_reversed_start
set high_reversed = "$&high_reversed"

alterparam yhigh = 0
reset
save p2 v2p v2n
tran 0.1n $&tshort 0 0.2n
let v2 = v(v2p) - v(v2n)
meas tran low_reversed_start find v2 when v(p2)=$&p2_half rise=1
meas tran low_reversed_end find v2 when v(p2)=$&p2_half fall=1
let low_reversed = low_reversed_end - low_reversed_start
set low_reversed = "$&low_reversed"

let packet_low_v = ($low - $high_reversed)/2
let packet_high_v = ($high - $low_reversed)/2
let packet_offset_mv = 1e3*($low + $high_reversed)/2
print packet_low_v packet_high_v packet_offset_mv
let packet_low_error_pct = 100*(packet_low_v/packet_low - 1)
let packet_high_error_pct = 100*(packet_high_v/packet_high - 1)
print packet_low_error_pct packet_high_error_pct

* The y-high packet is the small difference of the two paths, so its error
* is the coefficients' magnified about five times; the coefficients
* themselves come from the sum and the difference of the two packets.
let a2_error_pct = 100*((packet_low_v + packet_high_v)/(4*v1_side)/0.25 - 1)
let a2b_error_pct = 100*((packet_low_v - packet_high_v)/(4*vref_side)/(1/6) - 1)
print a2_error_pct a2b_error_pct

alterparam v1sign = 1
alterparam tlow = 2u
reset
save p2 v2p v2n
tran 0.1n $&tlong 0 0.2n
let v2 = v(v2p) - v(v2n)
wrdata settle_long.txt v(p2) v2
.endc
.end
