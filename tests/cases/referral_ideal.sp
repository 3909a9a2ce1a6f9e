noise referral of an ideal switched-capacitor branch: (1.5p + 0.15p + 0.05p)/1.5p = 1.13333
* one side of the first integrator with ideal switches: Cs1 1.5 pF, 150 fF
* from the right plate to ground and 50 fF from the right plate to the summing
* node; phases, sources and charge measurement as in the ota1_ac bench

.param vdd = 1.2
.param tclk = 488.28125n
.param dstep = 10m
.csparam tcycle2 = {2*tclk}
.csparam tcycle3 = {3*tclk}
.csparam dstep_cs = {dstep}

vphi1 phi1 0 pulse({vdd} 0 {tclk/2 - 4n} 1n 1n {tclk/2 + 3n} {tclk})
vphi1d sin1 0 pulse({vdd} 0 {tclk/2 - 2n} 1n 1n {tclk/2 + 1n} {tclk})
vphi2 phi2 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 4n} {tclk})
vphi2d dp1 0 pulse(0 {vdd} {tclk/2 + 1n} 1n 1n {tclk/2 - 6n} {tclk})
vcmotar cmotar 0 {0.22*vdd}
vcmr cmr 0 {vdd/2}
vrefr refr 0 {vdd/2 + 0.3}
vinr inr 0 {vdd/2 + 0.15}
vinrc inrc 0 {vdd/2 + 0.15 + dstep}
vspa spa_source 0 {0.22*vdd}
vspb spb_source 0 {0.22*vdd + dstep}
vspc spc_source 0 {0.22*vdd}
rspa spa_source spa 10
rspb spb_source spb 10
rspc spc_source spc 10

.model sw_ideal sw vt=0.6 vh=0 ron=100 roff=1e12
.subckt branch in ref sp out cmota phi1 sin phi2 dp
s_in in lp sin 0 sw_ideal
s_ref ref lp dp 0 sw_ideal
s_reset rp cmota phi1 0 sw_ideal
s_share rp sp phi2 0 sw_ideal
cs rp lp 1.5p
crp rp 0 150f
ccouple rp sp 50f
ci sp out 4.5p
.ends

xa inr refr spa cmr cmotar phi1 sin1 phi2 dp1 branch
xb inr refr spb cmr cmotar phi1 sin1 phi2 dp1 branch
xc inrc refr spc cmr cmotar phi1 sin1 phi2 dp1 branch

.control
option method=gear reltol=1e-5 chgtol=1e-20
tran 0.1n $&tcycle3 0 1n
meas tran charge_a integ i(vspa) from=$&tcycle2 to=$&tcycle3
meas tran charge_b integ i(vspb) from=$&tcycle2 to=$&tcycle3
meas tran charge_c integ i(vspc) from=$&tcycle2 to=$&tcycle3
let referral = (charge_b - charge_a)/(charge_c - charge_a)
let cs1_ff = abs(charge_c - charge_a)/dstep_cs*1e15
print referral cs1_ff
.endc
.end
