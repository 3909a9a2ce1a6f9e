v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vinp dir=in}
L 7 -100 -100 -80 -100 {}
T {vinp} -76 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vinn dir=in}
L 7 -100 -80 -80 -80 {}
T {vinn} -76 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vrefp dir=in}
L 7 -100 -60 -80 -60 {}
T {vrefp} -76 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vrefn dir=in}
L 7 -100 -40 -80 -40 {}
T {vrefn} -76 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
L 7 -100 -20 -80 -20 {}
T {vcm} -76 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcmota dir=in}
L 7 -100 0 -80 0 {}
T {vcmota} -76 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sp dir=inout}
L 7 -100 20 -80 20 {}
T {sp} -76 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sn dir=inout}
L 7 -100 40 -80 40 {}
T {sn} -76 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outp dir=inout}
L 7 -100 60 -80 60 {}
T {outp} -76 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outn dir=inout}
L 7 -100 80 -80 80 {}
T {outn} -76 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=p1 dir=in}
L 7 -100 100 -80 100 {}
T {p1} -76 94 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=p2 dir=in}
L 7 100 -100 80 -100 {}
T {p2} 76 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=sin dir=in}
L 7 100 -80 80 -80 {}
T {sin} 76 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=sinb dir=in}
L 7 100 -60 80 -60 {}
T {sinb} 76 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=scm dir=in}
L 7 100 -40 80 -40 {}
T {scm} 76 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=scmb dir=in}
L 7 100 -20 80 -20 {}
T {scmb} 76 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=dp dir=in}
L 7 100 0 80 0 {}
T {dp} 76 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=dpb dir=in}
L 7 100 20 80 20 {}
T {dpb} 76 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=in}
L 7 100 40 80 40 {}
T {dn} 76 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=in}
L 7 100 60 80 60 {}
T {dnb} 76 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=rst dir=in}
L 7 100 80 80 80 {}
T {rst} 76 74 0 1 0.15 0.15 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vdd dir=inout}
L 7 -60 -140 -60 -120 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
L 7 -60 140 -60 120 {}
T {@symname} -76 -150 0 0 0.2 0.2 {}
T {@name} 40 -150 0 0 0.2 0.2 {}
