wrdata format sample for the measurement tests
vclk clk 0 pulse(0 1.2 10n 1n 1n 240n 488n)
vrst rst 0 pwl(0 1.2 100n 1.2 101n 0)
vbit bit 0 pulse(0 1.2 0 1n 1n 300n 700n)
rclk clk 0 1k
rrst rst 0 1k
rbit bit 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 20n 2u
wrdata wrdata_ngspice.txt v(clk) v(rst) v(bit)
.endc
.end
