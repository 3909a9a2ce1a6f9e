bias alone: start-up, output currents and common-mode levels under their loads

.param tclk = 488.28125n

* ota1's bias input: the diode and the gates that it mirrors into, drains on vss
.subckt ota1_bias ibias vdd vss
xmb1 ibias ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=1
xmb2 vss ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
xmb3 vss ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
xmb4 vss ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
xmt1 vss ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=1
xm7 vss ibias vdd vdd sg13_lv_pmos w=180u l=2u ng=18 m=1
xm8 vss ibias vdd vdd sg13_lv_pmos w=180u l=2u ng=18 m=1
.ends

.subckt ota2_bias ibias vdd vss
xmb1 ibias ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
xmb2 vss ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xmb3 vss ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xmb4 vss ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xmt1 vss ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
xm7 vss ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=1
xm8 vss ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=1
.ends

* What each integrator hangs on vcm and vcmota: the common-mode reference
* gates of both otas, sc1's test switches (off), sc2's left-plate switches
* to vcm with Cs2 + Cr2 (0.5 pF a side) that swing 0.3 V either side of
* vdd/2 in the other phase, and the right-plate switches of Cs1 (1.5 pF)
* and Cs2 (0.5 pF) to vcmota. The right plates spend the other phase on
* a node held at 3/14 vdd, where the summing nodes sit. Top-level lines of
* about 300 um add 40 fF each.
.subckt line_loads vcm vcmota p1 p1b p2 p2b vdd vss
xref1 vss vcm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xref2 vss vcm vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xtestn1 lt1 vss vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtestp1 lt1 vdd vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xtestn2 lt2 vss vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtestp2 lt2 vdd vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xct1 lt1 vss cap_cmim w=31.6u l=31.6u m=1
xct2 lt2 vss cap_cmim w=31.6u l=31.6u m=1

xsvn1 lp p2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsvp1 lp p2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsvn2 ln p2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsvp2 ln p2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsdn1 lp p1 hi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsdp1 lp p1b hi vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsdn2 ln p1 lo vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsdp2 ln p1b lo vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcl1 lp vss cap_cmim w=18.25u l=18.25u m=1
xcl2 ln vss cap_cmim w=18.25u l=18.25u m=1

xsa1 r1p p1 vcmota vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xsa2 r1n p1 vcmota vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xsa3 r2p p1 vcmota vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsa4 r2n p1 vcmota vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsb1 r1p p2 sum vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xsb2 r1n p2 sum vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xsb3 r2p p2 sum vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsb4 r2n p2 sum vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcr1 r1p vss cap_cmim w=31.6u l=31.6u m=1
xcr2 r1n vss cap_cmim w=31.6u l=31.6u m=1
xcr3 r2p vss cap_cmim w=18.25u l=18.25u m=1
xcr4 r2n vss cap_cmim w=18.25u l=18.25u m=1

xcwvcm vcm vss cap_cmim w=5.16u l=5.16u m=1
xcwvcmota vcmota vss cap_cmim w=5.16u l=5.16u m=1

vhi hi_source vss {vdd/2 + 0.3}
xrhi hi_source hi vss rppd w=1e-6 l=3.8e-6 m=1 b=0
vlo lo_source vss {vdd/2 - 0.3}
xrlo lo_source lo vss rppd w=1e-6 l=3.8e-6 m=1 b=0
vsum sum_source vss {3*vdd/14}
xrsum sum_source sum vss rppd w=1e-6 l=3.8e-6 m=1 b=0
.ends

* two phases with a 3 ns gap and their complements, from 1 kohm
vp1 p1_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 5n} {tclk})
vp1b p1b_source 0 pulse({vdd} 0 0 1n 1n {tclk/2 - 5n} {tclk})
vp2 p2_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 5n} {tclk})
vp2b p2b_source 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2 - 5n} {tclk})
xrp1 p1_source p1 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
xrp1b p1b_source p1b 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
xrp2 p2_source p2 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
xrp2b p2b_source p2b 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

* supply ramp over 10 us with every node discharged
vramp vramp 0 dc {vdd} pwl(0 0 10u {vdd})
x1 vramp 0 ramp_ib1 ramp_ib2 ramp_vcm ramp_vcmota bias
vprobe1 ramp_ibias1 ramp_ib1 0
vprobe2 ramp_ibias2 ramp_ib2 0
xl1 ramp_ibias1 vramp 0 ota1_bias
xl2 ramp_ibias2 vramp 0 ota2_bias
xl3 ramp_vcm ramp_vcmota p1 p1b p2 p2b vramp 0 line_loads

* supply already up, core started from its zero-current state
vdead vdead 0 {vdd}
x4 vdead 0 dead_ib1 dead_ib2 dead_vcm dead_vcmota bias
vprobe3 dead_ibias1 dead_ib1 0
vprobe4 dead_ibias2 dead_ib2 0
xl4 dead_ibias1 vdead 0 ota1_bias
xl5 dead_ibias2 vdead 0 ota2_bias
xl6 dead_vcm dead_vcmota p1 p1b p2 p2b vdead 0 line_loads

.ic v(x4.n1)=0 v(x4.nr)=0 v(x4.p2)={vdd} v(x4.st)={vdd}

.options method=gear reltol=1e-4
.save v(x1.nr) v(x4.nr) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) v(ramp_vcm) v(ramp_vcmota) v(dead_vcm) v(dead_vcmota) v(vramp)

.control
tran 5n 30u 0 20n uic

* levels over the last four clocks (from 28.05 us), both copies, under the
* switched loads
meas tran ramp_core avg v(x1.nr) from=28.046875u to=30u
meas tran dead_core avg v(x4.nr) from=28.046875u to=30u
meas tran ib1_ramp avg i(vprobe1) from=28.046875u to=30u
meas tran ib1_dead avg i(vprobe3) from=28.046875u to=30u
meas tran ib2_ramp avg i(vprobe2) from=28.046875u to=30u
meas tran ib2_dead avg i(vprobe4) from=28.046875u to=30u
meas tran vcm_ramp avg v(ramp_vcm) from=28.046875u to=30u
meas tran vcm_dead avg v(dead_vcm) from=28.046875u to=30u
meas tran vcmota_ramp avg v(ramp_vcmota) from=28.046875u to=30u
meas tran vcmota_dead avg v(dead_vcmota) from=28.046875u to=30u
meas tran vcm_low min v(ramp_vcm) from=28.046875u to=30u
meas tran vcm_high max v(ramp_vcm) from=28.046875u to=30u
meas tran vcmota_low min v(ramp_vcmota) from=28.046875u to=30u
meas tran vcmota_high max v(ramp_vcmota) from=28.046875u to=30u
meas tran supply avg v(vramp) from=28.046875u to=30u

* Start-up is the last time that the core current or an output current is
* more than 5 % from its level at the end. The operating point is not used
* for those levels, because with the switched loads it fails and ngspice
* then quietly returns a transient one.
let outside_ramp = (abs(v(x1.nr) - ramp_core) gt 0.05 * abs(ramp_core)) or (abs(i(vprobe1) - ib1_ramp) gt 0.05 * abs(ib1_ramp)) or (abs(i(vprobe2) - ib2_ramp) gt 0.05 * abs(ib2_ramp))
let outside_dead = (abs(v(x4.nr) - dead_core) gt 0.05 * abs(dead_core)) or (abs(i(vprobe3) - ib1_dead) gt 0.05 * abs(ib1_dead)) or (abs(i(vprobe4) - ib2_dead) gt 0.05 * abs(ib2_dead))
let last = length(time) - 1
let ramp_end = vecmax(time * outside_ramp)
let dead_end = vecmax(time * outside_dead)

* a core without current at the end counts as the whole window
if (ramp_core lt 20m) or (dead_core lt 20m)
  let ramp_end = time[last]
  let dead_end = time[last]
end
let ramp_us = (ramp_end - 9u) * 1e6
if ramp_us lt 0
  let ramp_us = 0
end
let dead_start_us = dead_end * 1e6
let startup_us = ramp_us
if dead_start_us gt startup_us
  let startup_us = dead_start_us
end

* each figure is the worse of the two copies
let ib1_ua = 1e6 * ib1_ramp
if abs(ib1_dead * 1e6 - 10) gt abs(ib1_ua - 10)
  let ib1_ua = 1e6 * ib1_dead
end
let ib2_ua = 1e6 * ib2_ramp
if abs(ib2_dead * 1e6 - 5) gt abs(ib2_ua - 5)
  let ib2_ua = 1e6 * ib2_dead
end
let vcm_error_mv = 1e3 * (vcm_ramp - supply / 2)
if abs(vcm_dead - supply / 2) gt abs(vcm_ramp - supply / 2)
  let vcm_error_mv = 1e3 * (vcm_dead - supply / 2)
end
let vcmota_ratio = vcmota_ramp / supply
if abs(vcmota_dead / supply - 3 / 14) gt abs(vcmota_ratio - 3 / 14)
  let vcmota_ratio = vcmota_dead / supply
end
let vcm_ripple_mv = 1e3 * (vcm_high - vcm_low)
let vcmota_ripple_mv = 1e3 * (vcmota_high - vcmota_low)
print startup_us ramp_us dead_start_us ib1_ua ib2_ua vcm_error_mv vcmota_ratio vcm_ripple_mv vcmota_ripple_mv
.endc
.end
