vigrel transfer at one dc level, from reset
.include spice/vigrel.spice

.param tclk = 488.28125n
.param vin = {level * 0.6}

* supply, reference and inputs through their source impedances
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
* supply decoupling of the host chip
cdecouple vdd 0 100p
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50
vinp inp_source 0 {vdd/2 + vin/2}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - vin/2}
rinn inn_source vinn 1k

* clock, reset released in the third clock high phase, test mode off
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {vdd} {2.1*tclk} {vdd} {2.1*tclk + 1n} 0)
rrst rst_source rst 100
vtest test_source 0 0
rtest test_source test 100

xdut vdd 0 vinp vinn vrefp vrefn clk rst test bit vigrel
cbit bit 0 30f

* a 1 Tohm and 0.1 fF shunt on every node gives the thermal nodes of the kit's
* resistors a defined path; both lie far below any real leakage or wire load
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.csparam tstop = {290.5*tclk}
.csparam tfrom = {34.6*tclk}
.csparam supply = {vdd}
.control
set wr_singlescale
set wr_vecnames
save clk rst bit
tran 20n $&tstop
wrdata bits_level.txt v(clk) v(rst) v(bit)
.endc
.end
