ota2 open-loop gain and input noise with the integration-phase load

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
vota vdd vdd_ota 0
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50

xbias vdd 0 ib1 ib2 vcm vcmota bias
xota inp inn outp outn vcm ib2 vdd_ota 0 ota2

* integration-phase network of the second integrator, one side
.subckt phi2_side2 ref sp out vdd vss vcm vcmota
xssn vcm vdd ls vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xssp vcm vss ls vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsvn vcm vss ls vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsvp vcm vdd ls vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsrn ref vdd lr vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsrp ref vss lr vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xscn vcm vss lr vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xscp vcm vdd lr vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcs1 rp ls cap_cmim w=8.12u l=8.12u m=1
xcs2 rp ls cap_cmim w=8.12u l=8.12u m=1
xcs3 rp ls cap_cmim w=8.12u l=8.12u m=1
xcr1 rp lr cap_cmim w=8.12u l=8.12u m=1
xcr2 rp lr cap_cmim w=8.12u l=8.12u m=1
xs2 rp vdd sp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs1 rp vss vcmota vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsz sp vss vcmota vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xci1 sp out cap_cmim w=8.12u l=8.12u m=1
xci2 sp out cap_cmim w=8.12u l=8.12u m=1
xci3 sp out cap_cmim w=8.12u l=8.12u m=1
xci4 sp out cap_cmim w=8.12u l=8.12u m=1
xci5 sp out cap_cmim w=8.12u l=8.12u m=1
xci6 sp out cap_cmim w=8.12u l=8.12u m=1
xci7 sp out cap_cmim w=8.12u l=8.12u m=1
xci8 sp out cap_cmim w=8.12u l=8.12u m=1
xci9 sp out cap_cmim w=8.12u l=8.12u m=1
xci10 sp out cap_cmim w=8.12u l=8.12u m=1
xci11 sp out cap_cmim w=8.12u l=8.12u m=1
xci12 sp out cap_cmim w=8.12u l=8.12u m=1
xszn out vss vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xszp out vdd vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

xnetp vrefp spx outn vdd 0 vcm vcmota phi2_side2
xnetn vrefn snx outp vdd 0 vcm vcmota phi2_side2

* comparator inputs, idle between strobes, and wire
xcomp outp outn 0 0 cmpy cmpyb vdd 0 comparator
xcwp outp 0 cap_cmim w=4.47u l=4.47u m=1
xcwn outn 0 cap_cmim w=4.47u l=4.47u m=1

* The loop is broken at the OTA inputs: 1 GH carries the DC of the detached
* summing nodes, 1 F carries the test signal. The pair's gate capacitance
* (about 0.12 pF from the operating point) is put back on the detached nodes.
xcpp spx 0 cap_cmim w=8.9u l=8.9u m=1
xcpn snx 0 cap_cmim w=8.9u l=8.9u m=1
lbreakp spx inp 1g
lbreakn snx inn 1g

* Bench-only DC servo: holds the input common mode at vcmota and closes the
* differential DC loop through 1 GH, so the open-loop gain is read above a
* fraction of a hertz. The clamp at 50 mV removes a false operating point
* with the summing nodes below ground.
bservop servop 0 v=max(0.05, v(vcmota) - 0.5*(v(outp) - v(outn)))
bservon servon 0 v=max(0.05, v(vcmota) + 0.5*(v(outp) - v(outn)))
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

* .noise is an estimate: ngspice has no periodic noise analysis
noise v(outp,outn) vtest lin 1 1e3 1e3
let noise_1k_nv = noise1.inoise_spectrum*1e9
print noise_1k_nv
noise v(outp,outn) vtest lin 1 1e6 1e6
let noise_1m_nv = noise2.inoise_spectrum*1e9
print noise_1m_nv
.endc
.end
