* supply, reference, clock, reset and test mode of the integrator and modulator benches
* the including deck sets tclk, tlow, release, testmode and powered

* with powered = 0 every source ramps up from zero under rst, for a run with uic
* stiff supply: with 0.5 ohm and 100 pF of decoupling the vdd node stopped the
* time step at a clock edge at slow_cold
vsup vdd 0 pwl(0 {powered*vdd} 20n {vdd})

* reference buffer of the host chip, 50 ohm with 20 pF of decoupling a side
vrefp refp_source 0 pwl(0 {powered*(vdd/2 + vref/2)} 20n {vdd/2 + vref/2})
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 pwl(0 {powered*(vdd/2 - vref/2)} 20n {vdd/2 - vref/2})
rrefn refn_source vrefn 50
crefn vrefn 0 20p

* clk high for tclk/2, then low for tlow
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk/2 + 1n + tlow})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {powered*vdd} 20n {vdd} {release} {vdd} {release + 1n} 0)
rrst rst_source rst 100
vtest test_source 0 {testmode*vdd}
rtest test_source test 100
