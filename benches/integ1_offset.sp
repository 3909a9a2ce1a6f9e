first integrator input-referred offset in test mode, y alternating
.include spice/vigrel_wired.spice
.include benches/drive.spice

.param tclk = 488.28125n
.param tlow = {tclk/2 - 1n}
* supply up from the operating point, rst released in the first clock high phase, test mode on
.param powered = 1
.param release = {0.1*tclk}
.param testmode = 1

* full-scale input, which test mode must shut out: any share of it that
* reaches Cs1 shows as offset
vinp inp_source 0 {vdd/2 + 0.3}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - 0.3}
rinn inn_source vinn 1k

* y toggles each clock just after the strobe, so the reference cancels over pairs
vy y_source 0 pulse(0 {vdd} {tclk + 5n} 1n 1n {tclk - 1n} {2*tclk})
ry y_source y 1k

xbias vdd 0 ib1 ib2 vcm vcmota bias
xclk clk rst test y p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd 0 clkgen
xint1 vinp vinn vrefp vrefn vcm vcmota v1p v1n p1 p2 sin sinb scm scmb dp dpb dn dnb rst ib1 vdd 0 integ1
xwires p1 p1d p1db p2 p2d p2db dp dpb dn dnb sin sinb scm scmb ib1 ib2 vcm vcmota v1p v1n y 0 wires

* the second integrator's sampling network as the load, its summing node held at vcmota
.subckt sample_load v1 vcm vcmota p1 p1d p1db p2 p2d p2db vdd vss
xsan left p1d v1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsap left p1db v1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsbn left p2d vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsbp left p2db vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcs1 right left cap_cmim w=8.12u l=8.12u m=1
xcs2 right left cap_cmim w=8.12u l=8.12u m=1
xcs3 right left cap_cmim w=8.12u l=8.12u m=1
xra right p1 vcmota vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrb right p2 vcmota vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends sample_load
xloadp v1p vcm vcmota p1 p1d p1db p2 p2d p2db vdd 0 sample_load
xloadn v1n vcm vcmota p1 p1d p1db p2 p2d p2db vdd 0 sample_load

* a 0.1 mV offset moves v1 by 33 uV a clock, below default tolerances;
* reltol 5e-7, chgtol 5e-21 and a 1 ns step limit move the tt figure by under
* 0.1 %, and the default chgtol moves the 30-sample bounds by under 0.2 %
* a 1 Tohm and 0.1 fF shunt on every node gives the thermal nodes of the kit's
* resistors a defined path; both lie far below any real leakage or wire load
.options method=trap reltol=1e-4 vntol=1n rshunt=1e12 cshunt=1e-16
* eight drift clocks: the drift of each clock pair stays within 1.5 % of
* the 32-clock fit from the first pair on
.csparam tstop = {9.2*tclk}
.control
set wr_singlescale
set wr_vecnames
save p2 v1p v1n
tran 1n $&tstop 0 4n
let v1 = v(v1p) - v(v1n)
wrdata offset.txt v(p2) v1
.endc
.end
