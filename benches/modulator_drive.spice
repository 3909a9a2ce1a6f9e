* supply, reference, clock, reset and test mode of the whole-modulator benches;
* the including deck drives vinp and vinn and defines tclk

* stiff supply: with 0.5 ohm and 100 pF of decoupling the vdd node stopped the
* time step at a clock edge at slow_cold
vsup vdd 0 {vdd}
* reference buffer of the host chip: 50 ohm with 20 pF of decoupling a side
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 50
crefn vrefn 0 20p

* reset is released in the third clock high phase, test mode off
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {vdd} {2.1*tclk} {vdd} {2.1*tclk + 1n} 0)
rrst rst_source rst 100
vtest test_source 0 0
rtest test_source test 100

xdut vdd 0 vinp vinn vrefp vrefn clk rst test bit vigrel
* bit drives the offset counter and about 200 um of wire
cbit bit 0 30f
