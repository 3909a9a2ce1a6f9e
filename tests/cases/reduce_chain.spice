* a twelve-segment rppd chain from a to b with wiring on its inner nodes, a
* three-segment chain from b to c, and a lone resistor
.subckt cell a b c vss
X1 a n1 vss rppd l=10u w=0.5u
X2 n2 n1 vss rppd l=10u w=0.5u
X3 n2 n3 vss rppd l=10u w=0.5u
X4 n4 n3 vss rppd l=10u w=0.5u
X5 n4 n5 vss rppd l=10u w=0.5u
X6 n6 n5 vss rppd l=10u w=0.5u
X7 n6 n7 vss rppd l=10u w=0.5u
X8 n8 n7 vss rppd l=10u w=0.5u
X9 n8 n9 vss rppd l=10u w=0.5u
X10 n10 n9 vss rppd l=10u w=0.5u
X11 n10 n11 vss rppd l=10u w=0.5u
X12 b n11 vss rppd l=10u w=0.5u
X13 b m1 vss rppd l=20u w=1u
X14 m1 m2 vss rppd l=20u w=1u
X15 m2 c vss rppd l=20u w=1u
X16 a c vss rppd l=5u w=2u
C1 n1 vss 1f
C2 n2 c 2f
C3 n3 n2 0.5f
C4 n7 n2 0.3f
.ends
