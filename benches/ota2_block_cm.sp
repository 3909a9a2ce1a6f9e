ota2 alone: return of the output common mode after a common-mode kick at both outputs

vsup vdd 0 {vdd}
ibias ibias 0 5u
vocm vocm 0 {vdd/2}
vsum sum 0 {0.22*vdd}

xota sp sn outp outn vocm ibias vdd 0 ota2

* integration phase of the second integrator, as in ota2_block_loop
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

* integ2's extracted wiring beyond ota2's own, as in ota2_block_loop
.param integ2_out = 165.7f integ2_cross = 47.9f
cwirep outp 0 {integ2_out}
cwiren outn 0 {integ2_out}
cwirex outp outn {integ2_cross}

lsp sum sp 1g
lsn sum sn 1g

* kick: 0.2 V in 1 ns at 100 ns through 100 fF to each output
vkick kick_source 0 pwl(0 0 100n 0 101n 0.2)
rkick kick_source kick 50
xckp kick outp cap_cmim w=8.2u l=8.2u m=1
xckn kick outn cap_cmim w=8.2u l=8.2u m=1

.options method=gear reltol=1e-5 vntol=10n
.control
save outp outn
tran 0.1n 3u 0 0.5n
let cm = (v(outp) + v(outn))/2
meas tran cm_final avg cm from=2.8u to=3u
let cm_offset = cm - cm_final
let cm_error = abs(cm_offset)
meas tran cm_kick max cm_error from=100n to=3u
let level = 0.01*cm_kick
meas tran cm_inside when cm_error=$&level fall=last
meas tran cm_clock find cm_error at=588.28125n
let cm_kick_mv = cm_kick*1e3
let cm_settle_ns = (cm_inside - 100n)*1e9
let cm_clock_pct = 100*cm_clock/cm_kick
print cm_kick_mv cm_settle_ns cm_clock_pct
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt cm_offset
.endc
.end
