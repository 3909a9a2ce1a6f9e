clock generator alone: non-overlap, steering and reset with its next stages as load
.param period=488.28125n start=50n
.csparam vsup={vdd}
.csparam period={period}
.csparam start={start}

* supply ramps up under reset, so the run needs no operating point
vdd vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
xrclk clksrc clk 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

* rst released 30 ns before a rising clk edge, then pulsed again from mid phi2 to mid phi1
vrst rstsrc 0 pwl(0 {vdd} {start+period-30n} {vdd} {start+period-29n} 0
+ {start+6.75*period} 0 {start+6.75*period+1n} {vdd}
+ {start+7.25*period} {vdd} {start+7.25*period+1n} 0)
xrrst rstsrc rst 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

vtest testsrc 0 pwl(0 0 {start+4.8*period} 0 {start+4.8*period+1n} {vdd})
xrtest testsrc test 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

* comparator output, changing 15 ns into phi1, high in phi2 of clocks 1 2 4 7
vy ysrc 0 pwl(0 0 {start+1*period+15n} 0 {start+1*period+16n} {vdd}
+ {start+3*period+15n} {vdd} {start+3*period+16n} 0
+ {start+4*period+15n} 0 {start+4*period+16n} {vdd}
+ {start+5*period+15n} {vdd} {start+5*period+16n} 0
+ {start+7*period+15n} 0 {start+7*period+16n} {vdd}
+ {start+8*period+15n} {vdd} {start+8*period+16n} 0)
xry ysrc y 0 rppd w=1e-6 l=3.8e-6 m=1 b=0

xdut clk rst test y p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd 0 clkgen

* gates that each phase drives in sc1, sc2 and the comparator, their
* channels at mid-supply
vmid midsrc 0 {vdd/2}
xrmid midsrc mid 0 rppd w=1e-6 l=3.8e-6 m=1 b=0
xgp11 mid p1 mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xgp12 mid p1 mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xgp13 mid p1 mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp14 mid p1 mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp21 mid p2 mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xgp22 mid p2 mid 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xgp23 mid p2 mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp24 mid p2 mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp1d1 mid p1d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp1d2 mid p1d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp1d3 mid p1d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp1d4 mid p1d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp1db1 mid p1db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgp1db2 mid p1db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgp1db3 mid p1db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgp1db4 mid p1db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgp2d1 mid p2d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp2d2 mid p2d mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgp2db1 mid p2db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgp2db2 mid p2db mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgsin1 mid sin mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgsin2 mid sin mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgsinb1 mid sinb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgsinb2 mid sinb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgscm1 mid scm mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgscm2 mid scm mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgscmb1 mid scmb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgscmb2 mid scmb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgdp1 mid dp mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgdp2 mid dp mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgdp3 mid dp mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgdp4 mid dp mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgdpb1 mid dpb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgdpb2 mid dpb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgdpb3 mid dpb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgdpb4 mid dpb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgdn1 mid dn mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgdn2 mid dn mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xgdn3 mid dn mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgdn4 mid dn mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgdnb1 mid dnb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgdnb2 mid dnb mid vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xgdnb3 mid dnb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgdnb4 mid dnb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgstrobe1 mid strobe mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgstrobe2 mid strobe mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgstrobe3 mid strobe mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgstrobe4 mid strobe mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgstrobe5 mid strobe mid 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* top-level phase lines, about 40 ff across both integrators and 20 ff to
* the first one alone
xwp1 p1 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwp2 p2 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwp1d p1d 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwp1db p1db 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwp2d p2d 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwp2db p2db 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwdp dp 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwdpb dpb 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwdn dn 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwdnb dnb 0 cap_cmim w=5.2e-6 l=5.2e-6 m=1
xwsin sin 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xwsinb sinb 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xwscm scm 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xwscmb scmb 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1
xwstrobe strobe 0 cap_cmim w=3.7e-6 l=3.7e-6 m=1

.options method=gear reltol=1e-4
.save v(clk) v(rst) v(y) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+ v(sin) v(sinb) v(scm) v(scmb) v(dp) v(dpb) v(dn) v(dnb) v(strobe) i(vdd)

.control
tran 0.05n 4.4u 0 0.5n uic
let low = 0.1*vsup
let high = 0.9*vsup
let half = 0.5*vsup
let failures = 0

* phi1 and phi2 sides, each as its most conducting phase
let on1 = v(p1)
foreach s p1d sin scm strobe
  let on1 = (on1 + v($s) + abs(on1 - v($s)))/2
end
foreach s p1b p1db sinb scmb
  let on1 = (on1 + vsup - v($s) + abs(on1 - vsup + v($s)))/2
end
let on2 = v(p2)
foreach s p2d dp dn
  let on2 = (on2 + v($s) + abs(on2 - v($s)))/2
end
foreach s p2b p2db dpb dnb
  let on2 = (on2 + vsup - v($s) + abs(on2 - vsup + v($s)))/2
end

* gap from the last phase off (below 10 % of its swing) to the next one on
let gap = 1e-6
foreach k 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5
  let t1 = start + $k*period
  let t2 = t1 + 60n
  let toff = -1
  let ton = -1
  meas tran toff when on1=$&low fall=1 from=$&t1 to=$&t2
  meas tran ton when on2=$&low rise=1 from=$&t1 to=$&t2
  if toff < 0 | ton < 0
    let failures = failures + 1
  else
    if ton - toff < gap
      let gap = ton - toff
    end
  end
end
foreach k 2 3 4 5 6 6.75 8
  let t1 = start + $k*period
  let t2 = t1 + 60n
  let toff = -1
  let ton = -1
  meas tran toff when on2=$&low fall=1 from=$&t1 to=$&t2
  meas tran ton when on1=$&low rise=1 from=$&t1 to=$&t2
  if toff < 0 | ton < 0
    let failures = failures + 1
  else
    if ton - toff < gap
      let gap = ton - toff
    end
  end
end

* bottom-plate delay, p1d after p1 and p2d after p2
let delay = 1e-6
foreach k 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5
  let t1 = start + $k*period
  let t2 = t1 + 60n
  let tp = -1
  let td = -1
  meas tran tp when v(p1)=$&half fall=1 from=$&t1 to=$&t2
  meas tran td when v(p1d)=$&half fall=1 from=$&t1 to=$&t2
  if tp < 0 | td < 0
    let failures = failures + 1
  else
    if td - tp < delay
      let delay = td - tp
    end
  end
end
foreach k 2 3 4 5 6 8
  let t1 = start + $k*period
  let t2 = t1 + 60n
  let tp = -1
  let td = -1
  meas tran tp when v(p2)=$&half fall=1 from=$&t1 to=$&t2
  meas tran td when v(p2d)=$&half fall=1 from=$&t1 to=$&t2
  if tp < 0 | td < 0
    let failures = failures + 1
  else
    if td - tp < delay
      let delay = td - tp
    end
  end
end

* 10-90 % edges and complement skew at mid-edge, on clocks where each output toggles
let skew = 0
let edge = 0
foreach group 1 2 3 4 5
  if $group = 1
    set names = ( p1 p1d sin p2 p2d )
    set windows = ( 2 2.5 3 3.5 )
  end
  if $group = 2
    set names = ( dp )
    set windows = ( 2.5 3 )
  end
  if $group = 3
    set names = ( dn )
    set windows = ( 3.5 4 )
  end
  if $group = 4
    set names = ( scm )
    set windows = ( 5 5.5 )
  end
  if $group = 5
    set names = ( strobe )
    set windows = ( 2 2.5 3 3.5 )
  end
  foreach s $names
    set sb = {$s}b
    if $group = 5
      set sb = $s
    end
    foreach k $windows
      let t1 = start + $k*period
      let t2 = t1 + 60n
      let ta = -1
      let tb = -1
      let tc = -1
      let td = -1
      meas tran ta when v($s)=$&low cross=1 from=$&t1 to=$&t2
      meas tran tb when v($s)=$&high cross=1 from=$&t1 to=$&t2
      meas tran tc when v($sb)=$&low cross=1 from=$&t1 to=$&t2
      meas tran td when v($sb)=$&high cross=1 from=$&t1 to=$&t2
      if ta < 0 | tb < 0 | tc < 0 | td < 0
        let failures = failures + 1
      else
        if abs(tb - ta) > edge
          let edge = abs(tb - ta)
        end
        if abs(td - tc) > edge
          let edge = abs(td - tc)
        end
        if abs(ta + tb - tc - td)/2 > skew
          let skew = abs(ta + tb - tc - td)/2
        end
      end
    end
  end
end

* dac steering, one of dp and dn in phi2, neither in phi1
let exclusive = 1
let ones = 0
let zeros = 0
foreach k 1.72 2.72 3.72 4.72 5.72 7.72 8.72
  let t1 = start + $k*period
  meas tran vy find v(y) at=$&t1
  meas tran vp find v(dp) at=$&t1
  meas tran vn find v(dn) at=$&t1
  if vy > half
    let ones = ones + 1
    if vp < high | vn > low
      let exclusive = 0
    end
  else
    let zeros = zeros + 1
    if vn < high | vp > low
      let exclusive = 0
    end
  end
end
foreach k 2.25 3.25 4.25 5.25 6.25 8.25
  let t1 = start + $k*period
  meas tran vp find v(dp) at=$&t1
  meas tran vn find v(dn) at=$&t1
  if vp > low | vn > low
    let exclusive = 0
  end
end
if ones = 0 | zeros = 0
  let exclusive = 0
end

* reset holds phi1 with the strobe low, clk high and low
let idle = 1
foreach k 0.3 0.7 6.95 7.15
  let t1 = start + $k*period
  foreach s p1 p1d p2b p2db dpb dnb
    meas tran vs find v($s) at=$&t1
    if vs < high
      let idle = 0
    end
  end
  foreach s p2 p2d dp dn strobe p1b p1db
    meas tran vs find v($s) at=$&t1
    if vs > low
      let idle = 0
    end
  end
end

* no runt after either release
let clean = 1
let t1 = start + period - 30n
let t2 = start + period + 60n
meas tran peak max on2 from=$&t1 to=$&t2
if peak > low
  let clean = 0
end
let t2 = start + 1.5*period + 60n
meas tran peak max v(strobe) from=$&t1 to=$&t2
if peak > low
  let clean = 0
end
let t1 = start + 7.25*period
let t2 = start + 7.5*period
meas tran peak max v(strobe) from=$&t1 to=$&t2
meas tran dip min v(p1) from=$&t1 to=$&t2
if peak > low | dip < high
  let clean = 0
end
let t1 = start + 8.25*period
meas tran vs find v(strobe) at=$&t1
if vs < high
  let clean = 0
end

* supply over clocks 2 to 6
let t1 = start + 2*period
let t2 = start + 6*period
meas tran iavg avg i(vdd) from=$&t1 to=$&t2

if failures = 0
  let gap_ns = gap*1e9
  let delay_ns = delay*1e9
  let edge_ns = edge*1e9
  let skew_ns = skew*1e9
  let supply_ua = -iavg*1e6
  let dac_exclusive = exclusive
  let reset_idle = idle
  let runt_free = clean
  print gap_ns delay_ns edge_ns skew_ns supply_ua dac_exclusive reset_idle runt_free
else
  echo measure failures: $&failures
end
.endc
.end
