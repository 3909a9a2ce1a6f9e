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
* (about 0.8 pF from the operating point) is put back on the detached nodes.
xcpp spx 0 cap_cmim w=23.1u l=23.1u m=1
xcpn snx 0 cap_cmim w=23.1u l=23.1u m=1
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

.nodeset v(vcmota)={0.22*vdd} v(vcm)={vdd/2} v(inp)={0.22*vdd} v(inn)={0.22*vdd}
+ v(spx)={0.22*vdd} v(snx)={0.22*vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
op
let supply_ua = i(vota)*1e6
print supply_ua

ac dec 20 1 1g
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

* .noise is an estimate: ngspice has no periodic noise analysis
noise v(outp,outn) vtest lin 1 1e3 1e3
let noise_1k_nv = noise1.inoise_spectrum*1e9
print noise_1k_nv
noise v(outp,outn) vtest lin 1 1e6 1e6
let noise_1m_nv = noise2.inoise_spectrum*1e9
print noise_1m_nv


alterparam dv = -0.1
reset
ac dec 20 1 1g
let gain_db = db(ac2.v(outp) - ac2.v(outn))
meas ac dc_gain_db_cm_low find gain_db at=1
meas ac unity_cm_low when gain_db=0
let gbw_mhz_cm_low = unity_cm_low/1e6
print dc_gain_db_cm_low gbw_mhz_cm_low

alterparam dv = 0.1
reset
ac dec 20 1 1g
let gain_db = db(ac3.v(outp) - ac3.v(outn))
meas ac dc_gain_db_cm_high find gain_db at=1
meas ac unity_cm_high when gain_db=0
let gbw_mhz_cm_high = unity_cm_high/1e6
print dc_gain_db_cm_high gbw_mhz_cm_high

* in-band noise at the modulator input: flicker from 30 Hz to 8 kHz, and the
* white density sampled over the loop's noise bandwidth (pi/2) fc and spread
* to fs/2 (OSR 128); both referred by (Cs1 + Cp)/Cs1 = (Ci1/Cs1)(1/beta - 1)
noise v(outp,outn) vtest dec 20 30 8e3
let flicker_v2 = inoise_total^2
let white_v2 = (noise2.noise_1m_nv*1e-9)^2 * (pi/2) * ac1.loop_fc / 128
let referral = 3 * (1/ac1.beta - 1)
let noise_inband_uv = sqrt(flicker_v2 + white_v2) * referral * 1e6
let noise_white_uv = sqrt(white_v2) * referral * 1e6
let noise_flicker_uv = sqrt(flicker_v2) * referral * 1e6
print noise_inband_uv noise_white_uv noise_flicker_uv referral
.endc
.end
