clock generator charge-transfer window of the first integrator
.param period=488.28125n start=50n
.csparam vsup={vdd}
.csparam period={period}
.csparam start={start}

* supply ramps up under reset, so the run needs no operating point
vdd vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
xrclk clksrc clk 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
vrst rstsrc 0 pwl(0 {vdd} {start+period-30n} {vdd} {start+period-29n} 0)
xrrst rstsrc rst 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
vtest test 0 0

* comparator output high in phi2 of clock 1 and low in clock 2
vy ysrc 0 pwl(0 0 {start+1*period+15n} 0 {start+1*period+16n} {vdd}
+ {start+2*period+15n} {vdd} {start+2*period+16n} 0)
xry ysrc y 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

xdut clk rst test y p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd 0 clkgen

* loads of the switched-capacitor network and comparator, as in clkgen_gap
xc1 p1 0 cap_cmim w=10e-6 l=10e-6 m=1
xc2 p1b 0 cap_cmim w=10e-6 l=10e-6 m=1
xc3 p2 0 cap_cmim w=10e-6 l=10e-6 m=1
xc4 p2b 0 cap_cmim w=10e-6 l=10e-6 m=1
xc5 p1d 0 cap_cmim w=10e-6 l=10e-6 m=1
xc6 p1db 0 cap_cmim w=10e-6 l=10e-6 m=1
xc7 p2d 0 cap_cmim w=10e-6 l=10e-6 m=1
xc8 p2db 0 cap_cmim w=10e-6 l=10e-6 m=1
xc9 sin 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
xc10 sinb 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
xc11 scm 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
xc12 scmb 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
xc13 dp 0 cap_cmim w=10e-6 l=10e-6 m=1
xc14 dpb 0 cap_cmim w=10e-6 l=10e-6 m=1
xc15 dn 0 cap_cmim w=10e-6 l=10e-6 m=1
xc16 dnb 0 cap_cmim w=10e-6 l=10e-6 m=1
xc17 strobe 0 cap_cmim w=5.8e-6 l=5.8e-6 m=1

.options method=gear reltol=1e-4
.save v(clk) v(p2) v(dp) v(dn)

.control
tran 0.05n 1.6u 0 0.5n uic
let half = 0.5*vsup

* DAC steering rise to phi2 fall, y high in clock 1 and low in clock 2
let t1 = start + 1.5*period - 10n
let t2 = start + 2*period + 30n
meas tran dp_on when v(dp)=$&half rise=1 from=$&t1 to=$&t2
meas tran p2_off1 when v(p2)=$&half fall=1 from=$&t1 to=$&t2
let t1 = start + 2.5*period - 10n
let t2 = start + 3*period + 30n
meas tran dn_on when v(dn)=$&half rise=1 from=$&t1 to=$&t2
meas tran p2_off2 when v(p2)=$&half fall=1 from=$&t1 to=$&t2

let window1 = p2_off1 - dp_on
let window2 = p2_off2 - dn_on
let window_ns = 1e9*(window1 + window2 - abs(window1 - window2))/2
let phase_loss_ns = 1e9*period/2 - window_ns
print window_ns phase_loss_ns
.endc
.end
