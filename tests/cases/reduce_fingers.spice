* three equal fingers of one pmos, one of them flipped, an outer finger, a dummy
.subckt cell a b g vdd vss
X0 a g vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1p ps=5.38u w=10u l=2u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=1p pd=5.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1p ps=5.38u w=10u l=2u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=0.26n ps=1.66m w=10u l=2u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1p ps=5.38u w=10u l=1u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos ad=3p pd=20u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 b g vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X7 a b vss rppd l=48u w=0.5u
C0 a vss 1.5f
C1 a b 0.2f
.ends
