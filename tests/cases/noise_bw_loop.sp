noise bandwidth of an ideal one-pole loop read through a 200 ohm, 1.5 pF plate
* loop pole fc = gm/(2 pi C) = 15.9155 MHz, plate pole 530.5 MHz: the closed
* response has (pi/2) fc fp/(fc + fp) = 24.25 MHz of noise bandwidth, of which
* about 0.02 MHz lies above the 1 GHz end of the sweep. The loop is broken at
* the amplifier input as in the ota1_ac bench, and the bandwidth lines are
* those of that bench.

vtest test 0 dc 0 ac 1
etestp inp 0 test 0 0.5
etestn inn 0 test 0 -0.5
gamp 0 out inp inn 1m
cout out 0 10p
rout out 0 1e9
eretp spx 0 out 0 -0.5
eretn snx 0 out 0 0.5

.subckt plate return
rswitch return rp 200
cplate rp 0 1.5p
.ends
xnetp spx plate
xnetn snx plate

.control
ac dec 20 1 1g
let loop_db = db(ac1.v(spx) - ac1.v(snx))
meas ac loop_fc when loop_db=0
let loop_gain = -(ac1.v(spx) - ac1.v(snx))
let plate_gain = -(ac1.v(xnetp.rp) - ac1.v(xnetn.rp))
let closed_power = mag(plate_gain/(1 + loop_gain))^2
let closed_area = integ(closed_power)
let noise_bw = closed_area[length(closed_area) - 1]/closed_power[0]
let noise_bw_mhz = noise_bw/1e6
let noise_bw_ratio = noise_bw/(pi/2*loop_fc)
print noise_bw_mhz noise_bw_ratio
.endc
.end
