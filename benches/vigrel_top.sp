vigrel drawn and extracted: start from reset and +0.3 V differential dc input for 32 clocks
.include benches/drive.spice

.param tclk = 488.28125n
.param tlow = {tclk/2 - 1n}
* supply ramp under rst, released in the third clock high phase, test mode off
.param powered = 0
.param release = {2.1*tclk}
.param testmode = 0
.param vin = 0.3

vinp inp_source 0 {vdd/2 + vin/2}
rinp inp_source vinp 1k
vinn inn_source 0 {vdd/2 - vin/2}
rinn inn_source vinn 1k
* anti-alias filter of the telemetry input, 10 ns
cinp vinp 0 10p
cinn vinn 0 10p

xdut vdd 0 vinp vinn vrefp vrefn clk rst test bit vigrel
* bit drives the offset counter and about 200 um of wire
cbit bit 0 30f

* solver settings of the whole-modulator benches, with their reasons there
.options klu trtol=10 method=gear reltol=1e-4 abstol=1e-9 rshunt=1e12 cshunt=1e-16
.csparam tstop = {33.7*tclk}
.control
set wr_singlescale
set wr_vecnames
save clk rst bit
tran 20n $&tstop 0 20n uic
wrdata bits_top.txt v(clk) v(rst) v(bit)
.endc
.end
