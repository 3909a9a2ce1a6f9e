v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 -50 60 50 60 {}
L 4 -50 -60 -50 60 {}
L 4 50 -60 50 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
B 5 67.5 -42.5 72.5 -37.5 {name=ib1 dir=out}
L 7 50 -40 70 -40 {}
B 5 67.5 -12.5 72.5 -7.5 {name=ib2 dir=out}
L 7 50 -10 70 -10 {}
B 5 67.5 17.5 72.5 22.5 {name=vcm dir=out}
L 7 50 20 70 20 {}
B 5 67.5 47.5 72.5 52.5 {name=vcmota dir=out}
L 7 50 50 70 50 {}
T {ib1} 45 -46 0 1 0.2 0.2 {}
T {ib2} 45 -16 0 1 0.2 0.2 {}
T {vcm} 45 14 0 1 0.2 0.2 {}
T {vcmota} 45 44 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 55 -75 0 0 0.2 0.2 {}
