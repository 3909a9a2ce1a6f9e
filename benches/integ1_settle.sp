first integrator settling for the full-scale packet, against a long integration phase
.include spice/vigrel_wired.spice
.include benches/drive.spice

.param tclk = 488.28125n
.param tlow = {tclk/2 - 1n}
* supply up from the operating point, rst released in the first clock high phase
.param powered = 1
.param release = {0.1*tclk}
.param testmode = 0

vinp inp_source 0 {vdd/2 + 0.3}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - 0.3}
rinn inn_source vinn 1k

* the packet is the first integration after reset, with y held low (dac at -vref)
vy y_source 0 0
ry y_source y 1k

xbias vdd 0 ib1 ib2 vcm vcmota bias
xclk clk rst test y p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd 0 clkgen
xint1 vinp vinn vrefp vrefn vcm vcmota v1p v1n p1 p2 sin sinb scm scmb dp dpb dn dnb rst ib1 vdd 0 integ1
xint2 v1p v1n vrefp vrefn vcm vcmota v2p v2n p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ib2 vdd 0 integ2
xwires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n y 0 wires
* comparator input as the second integrator's load
ccmpp v2p 0 20f
ccmpn v2n 0 20f

* the errors sought are tens of nV to a few uV, far below default tolerances;
* reltol 5e-7, chgtol 5e-21 and a 0.1 ns step limit move the tt figure by about 1 %
* a 1 Tohm and 0.1 fF shunt on every node gives the thermal nodes of the kit's
* resistors a defined path; both lie far below any real leakage or wire load
.options method=gear reltol=1e-5 vntol=1n chgtol=1e-16 rshunt=1e12 cshunt=1e-16
.csparam tshort = {tclk + 20n}
.csparam tlong = {tclk/2 + 2u + 20n}
.control
set wr_singlescale
set wr_vecnames
save p2 v1p v1n
tran 1n $&tshort 0 2n
let v1 = v(v1p) - v(v1n)
wrdata settle_short.txt v(p2) v1
alterparam tlow = 2u
reset
save p2 v1p v1n
tran 1n $&tlong 0 2n
let v1 = v(v1p) - v(v1n)
wrdata settle_long.txt v(p2) v1
.endc
.end
