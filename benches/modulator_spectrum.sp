vigrel with a coherent sine at -6 dBFS, from reset
.include spice/vigrel.spice

.param tclk = 488.28125n
.param amplitude = 0.3
* 8 tone cycles in 8192 clocks: 2 kHz, coherent
.param points = 8192
.param tone = {8 * 2.048e6 / points}

* supply, reference and inputs through their source impedances
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
* supply decoupling of the host chip
cdecouple vdd 0 100p
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50
* the tone starts when reset is released, tone cycles in points clocks
vinp inp_source 0 sin({vdd/2} {amplitude/2} {tone} {2.1*tclk})
rinp inp_source vinp 1k
vinn inn_source 0 sin({vdd/2} {-amplitude/2} {tone} {2.1*tclk})
rinn inn_source vinn 1k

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
.csparam tstop = {(points + 35.5)*tclk}
.control
set wr_singlescale
set wr_vecnames
save clk rst bit
tran 20n $&tstop
wrdata bits_spectrum.txt v(clk) v(rst) v(bit)
.endc
.end
