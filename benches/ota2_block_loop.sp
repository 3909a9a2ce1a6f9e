ota2 alone: differential loop gain with the second integrator's integration-phase network

vsup vdd 0 {vdd}
ibias ibias 0 5u
vocm vocm 0 {vdd/2}
vsum sum 0 {0.22*vdd}

xota sp sn drvp drvn vocm ibias vdd 0 ota2

* integration phase of the second integrator: Cs2 and Cr2 to ground, Ci2
* across
csp sp 0 0.5p
csn sn 0 0.5p
cip sp outn 1.2p
cin sn outp 1.2p

* comparator input pair, idle between strobes, and the wire to it
xcmpp vdd outp cmptail 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcmpn vdd outn cmptail 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xcmpt cmptail 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xcwp outp 0 cap_cmim w=4.47u l=4.47u m=1
xcwn outn 0 cap_cmim w=4.47u l=4.47u m=1

* Wiring that integ2's extraction adds on each output beyond ota2's own:
* 166 fF to ground, supplies and switched nets, and 48 fF between the
* outputs, most of it in sc2's array and reset switch.
.param integ2_out = 165.7f integ2_cross = 47.9f
cwirep outp 0 {integ2_out}
cwiren outn 0 {integ2_out}
cwirex outp outn {integ2_cross}

* summing nodes held at their DC level through 1 GH, open above a few Hz
lsp sum sp 1g
lsn sum sn 1g

* loop break at the outputs (Tian): series voltage, then shunt current
vinjp drvp outp dc 0 ac 0
vinjn drvn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 40 10k 1g
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 40 10k 1g

let vx = (ac1.v(drvp) - ac1.v(drvn))/2
let vy = (ac1.v(outp) - ac1.v(outn))/2
let ix = (ac2.i(vinjp) - ac2.i(vinjn))/2
let tv = -vx/vy
let ti = -ix/(ix + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac fc when loop_db=0
meas ac phase_fc find loop_deg when loop_db=0
let crossover_mhz = fc/1e6
let phase_margin_deg = 180 + phase_fc
print crossover_mhz phase_margin_deg
.endc
.end
