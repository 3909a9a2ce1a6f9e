ota2 stability, slew and settling in the second integrator's integration-phase loop

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5

* The packet 1 ns after 50 ns: the left plates of Cs2 move from the sampled
* first-integrator output (+0.3 V a side) to vcm, and those of Cr2 from vcm
* to the opposite reference. The DC values serve the AC runs.
vsampa sampa_source 0 dc {vdd/2 + 0.3} pwl(0 {vdd/2 + 0.3} 50n {vdd/2 + 0.3} 51n {vdd/2})
rsampa sampa_source sampa 50
vsampb sampb_source 0 dc {vdd/2 - 0.3} pwl(0 {vdd/2 - 0.3} 50n {vdd/2 - 0.3} 51n {vdd/2})
rsampb sampb_source sampb 50
vrefa refa_source 0 dc {vdd/2} pwl(0 {vdd/2} 50n {vdd/2} 51n {vdd/2 - vref/2})
rrefa refa_source refa 50
vrefb refb_source 0 dc {vdd/2} pwl(0 {vdd/2} 50n {vdd/2} 51n {vdd/2 + vref/2})
rrefb refb_source refb 50

xbias vdd 0 ib1 ib2 vcm vcmota bias
vcmtest vocm vcm dc 0 ac 0
xota sp sn drvp drvn vocm ib2 vdd 0 ota2

* integration-phase network of the second integrator, one side
.subckt phi2_side2 samp ref sp out vdd vss vcm vcmota
xssn samp vdd ls vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xssp samp vss ls vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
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

xnetp sampa refa sp outn vdd 0 vcm vcmota phi2_side2
xnetn sampb refb sn outp vdd 0 vcm vcmota phi2_side2

* comparator inputs, idle between strobes, and wire
xcomp outp outn 0 0 cmpy cmpyb vdd 0 comparator
xcwp outp 0 cap_cmim w=4.47u l=4.47u m=1
xcwn outn 0 cap_cmim w=4.47u l=4.47u m=1

* Wiring that integ2's extraction adds on each output beyond ota2's own:
* 166 fF to ground, supplies and switched nets, and 48 fF between the
* outputs, most of it in sc2's array and reset switch.
.param integ2_out = 165.7f integ2_cross = 47.9f
cwirep outp 0 {integ2_out}
cwiren outn 0 {integ2_out}
cwirex outp outn {integ2_cross}

* Loop break after the OTA outputs (Tian): a series voltage and a shunt
* current injection, run one at a time, give the loop gain with every load
* in place. The n side is driven in antiphase for the differential loop.
vinjp drvp outp dc 0 ac 0
vinjn drvn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* Bench-only DC servo for the summing nodes, which only charge defines in
* the real circuit: common mode at vcmota, differential DC loop through 1 GH.
* The 1 Mohm keeps the transient solvable, and the clamp at 50 mV removes a
* false operating point with the summing nodes below ground.
bservop servop 0 v=max(0.05, v(vcmota) - 0.5*(v(outp) - v(outn)))
bservon servon 0 v=max(0.05, v(vcmota) + 0.5*(v(outp) - v(outn)))
rservop servop servop_l 1meg
rservon servon servon_l 1meg
lservop servop_l sp 1g
lservon servon_l sn 1g

.nodeset v(vcmota)={0.22*vdd} v(vcm)={vdd/2} v(sp)={0.22*vdd} v(sn)={0.22*vdd}
+ v(outp)={vdd/2} v(outn)={vdd/2}

.control
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 20 1k 1g
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 20 1k 1g
alter iinjp acmag=0
alter iinjn acmag=0
alter vcmtest acmag=1
ac dec 20 1k 1g
alter vcmtest acmag=0

* differential loop gain, t = (tv*ti - 1)/(tv + ti + 2)
let vx = (ac1.v(drvp) - ac1.v(drvn))/2
let vy = (ac1.v(outp) - ac1.v(outn))/2
let ix = (ac2.i(vinjp) - ac2.i(vinjn))/2
let tv = -vx/vy
let ti = -ix/(ix + 1)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_deg = 180*cph(tdm)/pi
meas ac fc when tdm_db=0
meas ac phase_fc find tdm_deg when tdm_db=0
let crossover_mhz = fc/1e6
let phase_margin_deg = 180 + phase_fc
print crossover_mhz phase_margin_deg

* Common-mode loop gain from the reference input: the CMFB pair compares the
* sensed node cms with vocm, so t = cms/(vocm - cms) while vocm is driven.
* This holds while the pair's tail node pole stays far above the crossover.
let tcm = ac3.v(xota.cms)/(ac3.v(vocm) - ac3.v(xota.cms))
let tcm_db = db(tcm)
let tcm_deg = 180*cph(tcm)/pi
meas ac fcm when tcm_db=0
meas ac phase_fcm find tcm_deg when tcm_db=0
let cm_crossover_mhz = fcm/1e6
let cm_phase_margin_deg = 180 + phase_fcm
print cm_crossover_mhz cm_phase_margin_deg

* Slew: slope of the differential output between 20 % and 80 % of its step,
* from its value before the packet to its value 700 ns after, including the
* wrong-way kick that the left-plate steps couple through Cs2, Cr2 and Ci2.
option method=gear reltol=1e-4
tran 0.1n 800n 0 0.2n
let vod = v(outp) - v(outn)
meas tran vod_start find vod at=49n
meas tran vod_end find vod at=750n
let level20 = vod_start + 0.2*(vod_end - vod_start)
let level80 = vod_start + 0.8*(vod_end - vod_start)
meas tran t20 when vod=$&level20 cross=1 td=51n
meas tran t80 when vod=$&level80 cross=1 td=51n
let slew_v_per_us = 0.6*abs(vod_end - vod_start)/(t80 - t20)/1e6
print slew_v_per_us

* remaining error 200 ns after the packet, against the value at 750 ns
meas tran vod_200 find vod at=251n
let settling_200ns_pct = 100*abs((vod_200 - vod_end)/(vod_end - vod_start))
print settling_200ns_pct
.endc
.end
