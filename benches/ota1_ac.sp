ota1 open-loop gain and input noise with the integration-phase load

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
vota vdd vdd_ota 0
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50

xbias vdd 0 ib1 ib2 vcm vcmota bias
xota inp inn outp outn vcm ib1 vdd_ota 0 ota1

* integration-phase network of the first integrator, one side
.subckt phi2_side1 ref sp out vdd vss vcm vcmota
xsrn ref vdd lp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsrp ref vss lp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xsin vcm vss lp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsip vcm vdd lp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcs rp lp cap_cmim w=31.55u l=31.55u m=1
xs2 rp vdd sp vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xs1 rp vss vcmota vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xsz sp vss vcmota vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xci sp out cap_cmim w=54.7u l=54.7u m=1
xszn out vss vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xszp out vdd vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

* off sampling switch of the second integrator and wire, at each output
.subckt phi2_load1 out vdd vss vcm
xsn out vss vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsp out vdd vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcw out vss cap_cmim w=5.77u l=5.77u m=1
.ends

xnetp vrefp spx outn vdd 0 vcm vcmota phi2_side1
xnetn vrefn snx outp vdd 0 vcm vcmota phi2_side1
xloadp outp vdd 0 vcm phi2_load1
xloadn outn vdd 0 vcm phi2_load1

* The loop is broken at the OTA inputs: 1 GH carries the DC of the detached
* summing nodes, 1 F carries the test signal. The pair's gate capacitance
* (0.93 pF at 10 MHz at tt, printed as pair_cin_ff) is put back on the
* detached nodes.
xcpp spx 0 cap_cmim w=24.9u l=24.9u m=1
xcpn snx 0 cap_cmim w=24.9u l=24.9u m=1
lbreakp spx inp 1g
lbreakn snx inn 1g

* Bench-only DC servo: holds the input common mode at vcmota + dv and closes
* the differential DC loop through 1 GH, so the open-loop gain is read above
* a fraction of a hertz without offset pushing the outputs to a rail. The
* clamp at 50 mV removes a false operating point with the summing nodes below
* ground.
.param dv = 0
bservop servop 0 v=max(0.05, v(vcmota) + dv - 0.5*(v(outp) - v(outn)))
bservon servon 0 v=max(0.05, v(vcmota) + dv + 0.5*(v(outp) - v(outn)))
lservop servop inp 1g
lservon servon inn 1g

* differential test signal, input-referred noise is referred to vtest
vtest test 0 dc 0 ac 1
etestp testp 0 test 0 0.5
etestn testn 0 test 0 -0.5
cbreakp testp inp 1
cbreakn testn inn 1

* Noise referral: the drawn switched-capacitor network clocked from ideal
* phases, its summing nodes held by sources. Only Cs1 and the parasitic of
* its switched right plate carry summing-node charge from one clock to the
* next, so the charge a clock for a summing-node step against that for the
* same input step is (Cs1 + Crp)/Cs1. Copy b moves sp, copy c moves vinp.
.param tclk = 488.28125n
.param dstep = 10m
.csparam tcycle2 = {2*tclk}
.csparam tcycle3 = {3*tclk}
.csparam dstep_cs = {dstep}
vphi1 phi1 0 pulse({vdd} 0 {tclk/2 - 4n} 1n 1n {tclk/2 + 3n} {tclk})
vphi1d sin1 0 pulse({vdd} 0 {tclk/2 - 2n} 1n 1n {tclk/2 + 1n} {tclk})
vphi1db sinb1 0 pulse(0 {vdd} {tclk/2 - 2n} 1n 1n {tclk/2 + 1n} {tclk})
vphi2 phi2 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 4n} {tclk})
vphi2d dp1 0 pulse(0 {vdd} {tclk/2 + 1n} 1n 1n {tclk/2 - 6n} {tclk})
vphi2db dpb1 0 pulse({vdd} 0 {tclk/2 + 1n} 1n 1n {tclk/2 - 6n} {tclk})
vlow low 0 0
vhigh high 0 {vdd}
vcmr cmr_source 0 {vdd/2}
vcmotar cmotar_source 0 {0.22*vdd}
vinr inr_source 0 {vdd/2 + 0.15}
vinrc inrc_source 0 {vdd/2 + 0.15 + dstep}
vinrn inrn_source 0 {vdd/2 - 0.15}
vspa spa_source 0 {0.22*vdd}
vspb spb_source 0 {0.22*vdd + dstep}
vspc spc_source 0 {0.22*vdd}
vsna sna_source 0 {0.22*vdd}
vsnb snb_source 0 {0.22*vdd}
vsnc snc_source 0 {0.22*vdd}
rcmr cmr_source cmr 50
rcmotar cmotar_source cmotar 50
rinr inr_source inr 50
rinrc inrc_source inrc 50
rinrn inrn_source inrn 50
rspa spa_source spa 10
rspb spb_source spb 10
rspc spc_source spc 10
rsna sna_source sna 10
rsnb snb_source snb 10
rsnc snc_source snc 10
xsca inr inrn vrefp vrefn cmr cmotar spa sna cmr cmr phi1 phi2 sin1 sinb1 low high dp1 dpb1 low high low vdd 0 sc1
xscb inr inrn vrefp vrefn cmr cmotar spb snb cmr cmr phi1 phi2 sin1 sinb1 low high dp1 dpb1 low high low vdd 0 sc1
xscc inrc inrn vrefp vrefn cmr cmotar spc snc cmr cmr phi1 phi2 sin1 sinb1 low high dp1 dpb1 low high low vdd 0 sc1

.nodeset v(vcmota)={0.22*vdd} v(vcm)={vdd/2} v(inp)={0.22*vdd} v(inn)={0.22*vdd}
+ v(spx)={0.22*vdd} v(snx)={0.22*vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
let supply_ua = i(vota)*1e6
print supply_ua

ac dec 20 1 1g
wrdata ota1_open_loop.txt v(outp)-v(outn)
let gain_db = db(ac1.v(outp) - ac1.v(outn))
meas ac dc_gain_db find gain_db at=1
meas ac unity when gain_db=0
let gbw_mhz = unity/1e6
print dc_gain_db gbw_mhz

* phi2 loop: crossover and feedback factor through the detached summing nodes
let loop_db = db(ac1.v(spx) - ac1.v(snx))
meas ac loop_fc when loop_db=0
let beta_ac = mag(ac1.v(spx) - ac1.v(snx)) / mag(ac1.v(outn) - ac1.v(outp))
meas ac beta find beta_ac at=1e6
let loop_fc_mhz = loop_fc/1e6
print loop_fc_mhz beta

* input capacitance near the loop crossover, for the stand-in on the detached nodes
let input_current = (ac1.v(testp) - ac1.v(inp))*j(2*pi*frequency)
let input_cap = imag(input_current/ac1.v(inp))/(2*pi*frequency)
meas ac input_cap_10m find input_cap at=1e7
let pair_cin_ff = input_cap_10m*1e15
print pair_cin_ff

* Noise bandwidth of the closed phi2 loop, from its own response. The
* charge that carries over is that on Cs1's right plate, which the switch
* to the summing node filters, so the response is read there.
let loop_gain = -(ac1.v(spx) - ac1.v(snx))
let plate_gain = -(ac1.v(xnetp.rp) - ac1.v(xnetn.rp))
let closed_power = mag(plate_gain/(1 + loop_gain))^2
let closed_area = integ(closed_power)
let noise_bw = closed_area[length(closed_area) - 1]/closed_power[0]
let noise_bw_mhz = noise_bw/1e6
let noise_bw_ratio = noise_bw/(pi/2*loop_fc)
print noise_bw_mhz noise_bw_ratio

* .noise is an estimate: ngspice has no periodic noise analysis
noise v(outp,outn) vtest lin 1 1e3 1e3
let noise_1k_nv = noise1.inoise_spectrum*1e9
print noise_1k_nv
noise v(outp,outn) vtest lin 1 1e6 1e6
let noise_1m_nv = noise2.inoise_spectrum*1e9
print noise_1m_nv


* in-band noise at the modulator input: flicker from 30 Hz to 8 kHz, and the
* white density sampled over the closed loop's noise bandwidth and spread
* to fs/2 (OSR 128); both referred by (Cs1 + Crp)/Cs1
noise v(outp,outn) vtest dec 20 30 8e3
let flicker_v2 = inoise_total^2
let white_v2 = (noise2.noise_1m_nv*1e-9)^2 * ac1.noise_bw / 128
set flicker_value = $&flicker_v2
set white_value = $&white_v2

alterparam dv = -0.1
reset
ac dec 20 1 1g
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db_cm_low find gain_db at=1
meas ac unity_cm_low when gain_db=0
let gbw_mhz_cm_low = unity_cm_low/1e6
print dc_gain_db_cm_low gbw_mhz_cm_low

alterparam dv = 0.1
reset
ac dec 20 1 1g
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db_cm_high find gain_db at=1
meas ac unity_cm_high when gain_db=0
let gbw_mhz_cm_high = unity_cm_high/1e6
print dc_gain_db_cm_high gbw_mhz_cm_high


* charge a clock into each summing-node source, third clock
option method=gear reltol=1e-5 chgtol=1e-20
tran 0.1n $&tcycle3 0 1n
meas tran charge_a integ i(vspa) from=$&tcycle2 to=$&tcycle3
meas tran charge_b integ i(vspb) from=$&tcycle2 to=$&tcycle3
meas tran charge_c integ i(vspc) from=$&tcycle2 to=$&tcycle3
let referral = (charge_b - charge_a)/(charge_c - charge_a)
let cs1_ff = abs(charge_c - charge_a)/dstep_cs*1e15
print cs1_ff
set referral_value = $&referral
let noise_inband_uv = sqrt($flicker_value + $white_value) * $referral_value * 1e6
let noise_white_uv = sqrt($white_value) * $referral_value * 1e6
let noise_flicker_uv = sqrt($flicker_value) * $referral_value * 1e6
let referral = $referral_value
print noise_inband_uv noise_white_uv noise_flicker_uv referral
.endc
.end
