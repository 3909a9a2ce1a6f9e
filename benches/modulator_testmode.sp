vigrel in test mode from reset, its bitstream for the offset counter
.include spice/vigrel_wired.spice
.include benches/drive.spice

.param tclk = 488.28125n
.param tlow = {tclk/2 - 1n}
* supply ramp under rst, released in the third clock high phase, test mode on
.param powered = 0
.param release = {2.1*tclk}
.param testmode = 1
* the counter's start at the first falling edge after release, 64 clocks of
* settling, 4096 samples and a few clocks for done
.param clocks = 4166

* +0.3 V on the input, which test mode must keep out of the code
vinp inp_source 0 {vdd/2 + 0.15}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - 0.15}
rinn inn_source vinn 1k
* anti-alias filter of the telemetry input, 10 ns
cinp vinp 0 10p
cinn vinn 0 10p

xdut vdd 0 vinp vinn vrefp vrefn clk rst test bit vigrel_wired
* bit drives the offset counter and about 200 um of wire
cbit bit 0 30f

* a 1 Tohm and 0.1 fF shunt on every node gives the thermal nodes of the kit's
* resistors a defined path; abstol 1 nA as in the other modulator benches
* klu and trtol 10: 0.86 and 0.91 of the iterations' time on a 14-clock
* copy at tt; both were run whole at every corner against the defaults
.options klu trtol=10 method=gear reltol=1e-4 abstol=1e-9 rshunt=1e12 cshunt=1e-16
.csparam tstop = {(clocks + 0.5)*tclk}
.control
set wr_singlescale
set wr_vecnames
save clk rst bit
tran 20n $&tstop 0 20n uic
wrdata bits_testmode.txt v(clk) v(rst) v(bit)
.endc
.end
