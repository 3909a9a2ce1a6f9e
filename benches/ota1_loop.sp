ota1 stability and slew in the first integrator's integration-phase loop

vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5

* left plates at the references of the largest packet
vrefa refa_source 0 {vdd/2 + vref/2}
rrefa refa_source refa 50
vrefb refb_source 0 {vdd/2 - vref/2}
rrefb refb_source refb 50

xbias vdd 0 ib1 ib2 vcm vcmota bias
vcmtest vocm vcm dc 0 ac 0
xota sp sn drvp drvn vocm ib1 vdd 0 ota1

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

* off sampling switch of the second integrator and wire, at each output,
* with the wiring that sc2's extraction puts on its inputs
.param sc2_v1p = 30.9f sc2_v1n = 31.4f
.subckt phi2_load1 out vdd vss vcm cinput=0
xsn out vss vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsp out vdd vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcw out vss cap_cmim w=5.77u l=5.77u m=1
cinput out vss {cinput}
.ends

xnetp refa sp outn vdd 0 vcm vcmota phi2_side1
xnetn refb sn outp vdd 0 vcm vcmota phi2_side1
xloadp outp vdd 0 vcm phi2_load1 cinput={sc2_v1n}
xloadn outn vdd 0 vcm phi2_load1 cinput={sc2_v1p}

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

* Step responses run on a second copy built around sc1 itself, held in its
* integration phase with y low. The network above lacks sc1's extracted
* parasitics (about 0.2 pF from each output to ground and 0.1 pF from each
* left plate to its output), and without them a full-scale step settles
* without the first integrator's overshoot.
* The left plates move by lp_step differential, from the sampled input
* (+0.3 V a side) toward the opposite reference, 1 ns after 50 ns. The full
* step is the largest packet.
.param lp_step = {2*vref}
vstepa stepa_source 0 pwl(0 {vdd/2 + vref/2} 50n {vdd/2 + vref/2} 51n {vdd/2 + vref/2 - lp_step/2})
rstepa stepa_source stepa 50
vstepb stepb_source 0 pwl(0 {vdd/2 - vref/2} 50n {vdd/2 - vref/2} 51n {vdd/2 - vref/2 + lp_step/2})
rstepb stepb_source stepb 50
vsup_step vdd_step_source 0 {vdd}
rsup_step vdd_step_source vdd_step 0.5
vhigh high 0 {vdd}

xbias_step vdd_step 0 ib_step ib2_step vcm_step vcmota_step bias
xota_step ssp ssn sop son vcm_step ib_step vdd_step 0 ota1
xsc_step vcm_step vcm_step stepb stepa vcm_step vcmota_step ssp ssn sop son
+ 0 high 0 high 0 high 0 high high 0 0 vdd_step 0 sc1

* v1 wire and the second integrator's open sampling switch, with sc2's
* input wiring as above
.subckt v1_load out vdd vss vcm cinput=0
xsn out vss vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsp out vdd vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcw out vss cap_cmim w=6.06u l=6.06u m=1
cinput out vss {cinput}
.ends
xloadp_step sop vdd_step 0 vcm_step v1_load cinput={sc2_v1n}
xloadn_step son vdd_step 0 vcm_step v1_load cinput={sc2_v1p}

* bench-only servo of the summing nodes, as above
bservop_step sservop 0 v=max(0.05, v(vcmota_step) - 0.5*(v(sop) - v(son)))
bservon_step sservon 0 v=max(0.05, v(vcmota_step) + 0.5*(v(sop) - v(son)))
rservop_step sservop sservop_l 1meg
rservon_step sservon sservon_l 1meg
lservop_step sservop_l ssp 1g
lservon_step sservon_l ssn 1g

.nodeset v(vcmota_step)={0.22*vdd} v(vcm_step)={vdd/2} v(ssp)={0.22*vdd} v(ssn)={0.22*vdd}
+ v(sop)={vdd/2} v(son)={vdd/2}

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

* full-scale and 20 mV steps at the settling bench's tolerances
option method=gear reltol=1e-5 vntol=1n chgtol=1e-16
set wr_singlescale
set wr_vecnames
save sop son xsc_step.lp xsc_step.ln
tran 0.1n 800n 0 0.2n
let plates = v(xsc_step.lp) - v(xsc_step.ln)
let vod = v(sop) - v(son)
wrdata step_large.txt plates vod
alterparam lp_step = 0.02
reset
option method=gear reltol=1e-5 vntol=1n chgtol=1e-16
save sop son xsc_step.lp xsc_step.ln
tran 0.1n 800n 0 0.2n
let plates = v(xsc_step.lp) - v(xsc_step.ln)
let vod = v(sop) - v(son)
wrdata step_small.txt plates vod
.endc
.end
