vigrel at -0.3 V differential dc input, from reset
.include spice/vigrel_wired.spice
.include benches/drive.spice

.param tclk = 488.28125n
.param tlow = {tclk/2 - 1n}
* supply ramp under rst, released in the third clock high phase, test mode off
.param powered = 0
.param release = {2.1*tclk}
.param testmode = 0
.param vin = -0.3

vinp inp_source 0 {vdd/2 + vin/2}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - vin/2}
rinn inn_source vinn 1k
* anti-alias filter of the telemetry input, 10 ns
cinp vinp 0 10p
cinn vinn 0 10p

xdut vdd 0 vinp vinn vrefp vrefn clk rst test bit vigrel_wired
* bit drives the offset counter and about 200 um of wire
cbit bit 0 30f

* a 1 Tohm and 0.1 fF shunt on every node gives the thermal nodes of the kit's
* resistors a defined path; both lie far below any real leakage or wire load
* abstol 1 nA: with the extracted first integrator, Newton iteration failed at
* every step size a few ns after some clk edges at slow_cold, at the default
* and at 100 pA; the bit decisions do not depend on currents of that size
* klu and trtol 10: 0.86 and 0.91 of the iterations' time on a 14-clock
* copy at tt; both were run whole at every corner against the defaults
.options klu trtol=10 method=gear reltol=1e-4 abstol=1e-9 rshunt=1e12 cshunt=1e-16
.csparam tstop = {290.5*tclk}
.control
set wr_singlescale
set wr_vecnames
save clk rst bit
tran 20n $&tstop 0 20n uic
wrdata bits_neg.txt v(clk) v(rst) v(bit)
.endc
.end
