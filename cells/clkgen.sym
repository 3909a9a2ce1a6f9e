v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=clk dir=in}
L 7 -100 -160 -80 -160 {}
T {clk} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=rst dir=in}
L 7 -100 -140 -80 -140 {}
T {rst} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=test dir=in}
L 7 -100 -120 -80 -120 {}
T {test} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=y dir=in}
L 7 -100 -100 -80 -100 {}
T {y} -75 -106 0 0 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=p1 dir=out}
L 7 80 -160 100 -160 {}
T {p1} 75 -166 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=p1b dir=out}
L 7 80 -140 100 -140 {}
T {p1b} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=p1d dir=out}
L 7 80 -120 100 -120 {}
T {p1d} 75 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=p1db dir=out}
L 7 80 -100 100 -100 {}
T {p1db} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=p2 dir=out}
L 7 80 -80 100 -80 {}
T {p2} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=p2b dir=out}
L 7 80 -60 100 -60 {}
T {p2b} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=p2d dir=out}
L 7 80 -40 100 -40 {}
T {p2d} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p2db dir=out}
L 7 80 -20 100 -20 {}
T {p2db} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=sin dir=out}
L 7 80 0 100 0 {}
T {sin} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=sinb dir=out}
L 7 80 20 100 20 {}
T {sinb} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=scm dir=out}
L 7 80 40 100 40 {}
T {scm} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=scmb dir=out}
L 7 80 60 100 60 {}
T {scmb} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=dp dir=out}
L 7 80 80 100 80 {}
T {dp} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=dpb dir=out}
L 7 80 100 100 100 {}
T {dpb} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=dn dir=out}
L 7 80 120 100 120 {}
T {dn} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=dnb dir=out}
L 7 80 140 100 140 {}
T {dnb} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=strobe dir=out}
L 7 80 160 100 160 {}
T {strobe} 75 154 0 1 0.15 0.15 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=vdd dir=inout}
L 7 -20 -200 -20 -180 {}
T {vdd} -16 -196 0 0 0.15 0.15 {}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout}
L 7 20 200 20 180 {}
T {vss} 24 184 0 0 0.15 0.15 {}
T {@symname} -30 156 0 0 0.2 0.2 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
