v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 7 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
L 7 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=strobe dir=in}
L 7 -100 10 -80 10 {}
T {strobe} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst dir=in}
L 7 -100 30 -80 30 {}
T {rst} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=y dir=out}
L 7 80 -30 100 -30 {}
T {y} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=yb dir=out}
L 7 80 -10 100 -10 {}
T {yb} 75 -16 0 1 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
L 7 -20 -70 -20 -50 {}
T {vdd} -16 -66 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
L 7 20 70 20 50 {}
T {vss} 24 54 0 0 0.15 0.15 {}
T {@symname} -30 26 0 0 0.2 0.2 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
