v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=in}
L 7 -80 -80 -60 -80 {}
T {inp} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=in}
L 7 -80 -60 -60 -60 {}
T {inn} -55 -66 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=out}
L 7 60 -80 80 -80 {}
T {outp} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outn dir=out}
L 7 60 -60 80 -60 {}
T {outn} 55 -66 0 1 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vocm dir=in}
L 7 -80 -40 -60 -40 {}
T {vocm} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=inout}
L 7 -80 -20 -60 -20 {}
T {ibias} -55 -26 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
