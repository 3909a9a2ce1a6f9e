comparator alone: decision time and polarity at +1 mV and -1 mV
.param period=488.28125n start=20n
.param dv=0.5m
.csparam vsup={vdd}
.csparam period={period}
.csparam start={start}

vdd vdd 0 {vdd}
vstrobe strobesrc 0 pulse(0 {vdd} {start-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
xrstrobe strobesrc strobe 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
vrst rstsrc 0 pwl(0 {vdd} {start+0.75*period} {vdd} {start+0.75*period+1n} 0)
xrrst rstsrc rst 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

* differential input dv a side; signs for strobes 1 to 6: - + + - - +,
* each set in mid precharge
.param ta={start+0.75*period} tb={start+1.75*period} tc={start+3.75*period} td={start+5.75*period}
vinp psrc 0 pwl(0 {vdd/2+dv} {ta} {vdd/2+dv} {ta+1n} {vdd/2-dv} {tb} {vdd/2-dv} {tb+1n} {vdd/2+dv}
+ {tc} {vdd/2+dv} {tc+1n} {vdd/2-dv} {td} {vdd/2-dv} {td+1n} {vdd/2+dv})
vinn nsrc 0 pwl(0 {vdd/2-dv} {ta} {vdd/2-dv} {ta+1n} {vdd/2+dv} {tb} {vdd/2+dv} {tb+1n} {vdd/2-dv}
+ {tc} {vdd/2-dv} {tc+1n} {vdd/2+dv} {td} {vdd/2+dv} {td+1n} {vdd/2-dv})

* second integrator outputs holding in phi1: above 50 MHz the extracted ota2
* with ci2 to its summing nodes looks like 0.46 pf behind about 5 kohm (ac
* run at tt), and the assembly adds about 0.25 pf of wiring
xrp psrc inp 0 rppd w=1e-6 l=18.7e-6 m=1 b=0
xrn nsrc inn 0 rppd w=1e-6 l=18.7e-6 m=1 b=0
xcp inp 0 cap_cmim w=21.8e-6 l=21.8e-6 m=1
xcn inn 0 cap_cmim w=21.8e-6 l=21.8e-6 m=1

xdut inp inn strobe rst y yb vdd 0 comparator

* clock generator gates on y and yb
xcy y 0 cap_cmim w=4e-6 l=4e-6 m=1
xcyb yb 0 cap_cmim w=4e-6 l=4e-6 m=1

.options method=gear reltol=1e-4
.save v(strobe) v(inp) v(inn) v(psrc) v(nsrc) v(y) v(yb)

.control
tran 0.02n 3.5u 0 0.2n
let low = 0.1*vsup
let high = 0.9*vsup
let half = 0.5*vsup

* y must follow the sign; the time counts only where y changes, and a
* change not seen counts as the whole half clock
compose expect values 0 1 1 0 0 1
let wrong = 0
let decide = 0
let last = 0
let kickp = 0
let kickn = 0
let k = 1
while k < 7
  let sign = expect[k-1]
  let t1 = start + k*period - 5n
  let t2 = t1 + period/2
  let t3 = t1 + period - 10n
  if sign = last
    meas tran ylo min v(y) from=$&t1 to=$&t3
    meas tran yhi max v(y) from=$&t1 to=$&t3
    if sign = 1 & ylo < high
      let wrong = wrong + 1
    end
    if sign = 0 & yhi > low
      let wrong = wrong + 1
    end
  else
    let ts = -1
    let ty = -1
    meas tran ts when v(strobe)=$&half rise=1 from=$&t1 to=$&t2
    if sign = 1
      meas tran ty when v(y)=$&high rise=1 from=$&t1 to=$&t2
    else
      meas tran ty when v(y)=$&low fall=1 from=$&t1 to=$&t2
    end
    if ts < 0 | ty < 0
      let wrong = wrong + 1
      let decide = period/2
    else
      if ty - ts > decide
        let decide = ty - ts
      end
    end
    meas tran yend find v(y) at=$&t3
    if (sign = 1 & yend < high) | (sign = 0 & yend > low)
      let wrong = wrong + 1
    end
  end

  * kickback: largest dip of each input below its source while strobed
  meas tran dipp min v(inp) from=$&t1 to=$&t2
  meas tran dipn min v(inn) from=$&t1 to=$&t2
  meas tran refp find v(psrc) at=$&t1
  meas tran refn find v(nsrc) at=$&t1
  if refp - dipp > kickp
    let kickp = refp - dipp
  end
  if refn - dipn > kickn
    let kickn = refn - dipn
  end
  let last = sign
  let k = k + 1
end

let decide_ns = decide*1e9
let wrong_decisions = wrong
let kickback_p_mv = kickp*1e3
let kickback_n_mv = kickn*1e3
print decide_ns wrong_decisions kickback_p_mv kickback_n_mv
.endc
.end
