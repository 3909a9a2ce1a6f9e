bias_startup

* supply ramp over 10 us with every node discharged
vramp vramp 0 dc {vdd} pwl(0 0 10u {vdd})
x1 vramp 0 ramp_ib1 ramp_ib2 ramp_vcm ramp_vcmota bias
vprobe1 ramp_ibias1 ramp_ib1 0
vprobe2 ramp_ibias2 ramp_ib2 0
x2 ramp_vcmota ramp_vcmota ramp_out1p ramp_out1n ramp_vcm ramp_ibias1 vramp 0 ota1
x3 ramp_vcm ramp_vcm ramp_out2p ramp_out2n ramp_vcm ramp_ibias2 vramp 0 ota2

* supply already up, core started from its zero-current state
vdead vdead 0 {vdd}
x4 vdead 0 dead_ib1 dead_ib2 dead_vcm dead_vcmota bias
vprobe3 dead_ibias1 dead_ib1 0
vprobe4 dead_ibias2 dead_ib2 0
x5 dead_vcmota dead_vcmota dead_out1p dead_out1n dead_vcm dead_ibias1 vdead 0 ota1
x6 dead_vcm dead_vcm dead_out2p dead_out2n dead_vcm dead_ibias2 vdead 0 ota2

* live seed for the final values, zero-current start for the second copy
.nodeset v(x1.n1)=0.3 v(x1.p2)={vdd-0.6} v(x1.st)=0 v(x4.n1)=0.3 v(x4.p2)={vdd-0.6} v(x4.st)=0
.ic v(x4.n1)=0 v(x4.nr)=0 v(x4.p2)={vdd} v(x4.st)={vdd}

.options method=gear reltol=1e-4
.save v(x1.nr) i(vprobe1) i(vprobe2) v(x4.nr) i(vprobe3) i(vprobe4) v(ramp_vcm) v(ramp_vcmota)

.control
op
let ramp_core = v(x1.nr)
let ramp_ib1 = i(vprobe1)
let ramp_ib2 = i(vprobe2)
let dead_core = v(x4.nr)
let dead_ib1 = i(vprobe3)
let dead_ib2 = i(vprobe4)
let vcm_v = v(ramp_vcm)
let vcmota_v = v(ramp_vcmota)

tran 20n 30u 0 20n uic

* currents outside 5 % of the live values; the core current is read as its drop across the core resistor
let outside_ramp = (abs(v(x1.nr) - op1.ramp_core) gt 0.05 * abs(op1.ramp_core)) or (abs(i(vprobe1) - op1.ramp_ib1) gt 0.05 * abs(op1.ramp_ib1)) or (abs(i(vprobe2) - op1.ramp_ib2) gt 0.05 * abs(op1.ramp_ib2))
let outside_dead = (abs(v(x4.nr) - op1.dead_core) gt 0.05 * abs(op1.dead_core)) or (abs(i(vprobe3) - op1.dead_ib1) gt 0.05 * abs(op1.dead_ib1)) or (abs(i(vprobe4) - op1.dead_ib2) gt 0.05 * abs(op1.dead_ib2))
let last = length(time) - 1
let ramp_end = vecmax(time * outside_ramp)
let dead_end = vecmax(time * outside_dead)

* a final point without current, or a current still outside at the end, counts as the whole window
if (op1.ramp_core lt 20m) or (op1.dead_core lt 20m)
  let ramp_end = time[last]
  let dead_end = time[last]
end
if outside_ramp[last] gt 0
  let ramp_end = time[last]
end
if outside_dead[last] gt 0
  let dead_end = time[last]
end

let ramp_us = (ramp_end - 9u) * 1e6
if ramp_us lt 0
  let ramp_us = 0
end
let dead_start_us = dead_end * 1e6
let startup_us = ramp_us
if dead_start_us gt startup_us
  let startup_us = dead_start_us
end

let ib1_ua = op1.ramp_ib1 * 1e6
let ib2_ua = op1.ramp_ib2 * 1e6
let vcm_v = op1.vcm_v
let vcmota_v = op1.vcmota_v
print startup_us ramp_us dead_start_us ib1_ua ib2_ua vcm_v vcmota_v
.endc
.end
