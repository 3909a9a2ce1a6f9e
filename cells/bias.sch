v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4u: ratio error from the vds spread} 260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vsg 0.58 v at ss -40 c leaves m2 0.4 v} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit device, 2.1 ua in weak inversion} 260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -270 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units: k = 4, gm of m1 = ln(k)/r1} 560 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -270 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {35 kohm, 75 mv at 2.1 ua, 1 um wide,} 560 -200 0 0 0.2 0.2 {}
T {four equal sections as drawn, each 33.545 um so that} 560 -180 0 0 0.2 0.2 {}
T {their extra heads leave the current as one 135 um piece} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -150 0 0 {name=R1a w=1e-6 l=33.545e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 -50 0 0 {name=R1b w=1e-6 l=33.545e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 50 0 0 {name=R1c w=1e-6 l=33.545e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 150 0 0 {name=R1d w=1e-6 l=33.545e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {weak pull-up, 0.65 to 0.96 ua, m6 wins} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {m1 copy, holds st below 30 mv live} 860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -270 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls p2 into n1, vgs -0.27 v live} 1060 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -270 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units, vds 0.6 v against 0.3 v: 9.8 ua} 1360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -270 0 0 {name=M8 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units: 4.9 ua at tt} 1560 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -270 0 0 {name=M9 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {14 equal 8.6 kohm units, 10 ua, 30 kohm seen at vcm} 2040 -560 0 0 0.2 0.2 {}
T {3 of 14 units: 0.214 vdd, 20 kohm seen} 2040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -540 0 0 {name=R2 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -460 0 0 {name=R3 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -380 0 0 {name=R4 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R5 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -220 0 0 {name=R6 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -140 0 0 {name=R7 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R8 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 20 0 0 {name=R9 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R10 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 180 0 0 {name=R11 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=R12 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 340 0 0 {name=R13 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 420 0 0 {name=R14 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=R15 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {29 pf split to both rails, 0.9 us with the divider, 15 fc kick = 0.5 mv} 2180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 40 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 40 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 -80 2 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 -80 2 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
T {29 pf, 1 of 4 to vdd tracks the ratio, 0.6 us} 2180 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 360 0 0 {name=C5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 360 0 0 {name=C6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 360 0 0 {name=C7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 240 2 0 {name=C8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 600 0 1 {name=p2 lab=vss}
C {opin.sym} 1760 -340 0 0 {name=p3 lab=ib1}
C {opin.sym} 1760 -320 0 0 {name=p4 lab=ib2}
C {opin.sym} 2760 -20 0 0 {name=p5 lab=vcm}
C {opin.sym} 2760 300 0 0 {name=p6 lab=vcmota}
C {lab_wire.sym} 120 -380 0 0 {name=l1 lab=n1}
C {lab_wire.sym} 460 -430 0 0 {name=l2 lab=p2}
C {lab_wire.sym} 940 -350 0 0 {name=l3 lab=st}
C {lab_wire.sym} 520 -210 0 0 {name=l4 lab=nr}
N 220 -600 220 -550 {lab=vdd}
N 220 -550 220 -530 {lab=vdd}
N 220 -500 250 -500 {lab=vdd}
N 250 -550 250 -500 {lab=vdd}
N 220 -550 250 -550 {lab=vdd}
N 520 -600 520 -550 {lab=vdd}
N 520 -550 520 -530 {lab=vdd}
N 520 -500 550 -500 {lab=vdd}
N 550 -550 550 -500 {lab=vdd}
N 520 -550 550 -550 {lab=vdd}
N 520 -470 520 -430 {lab=p2}
N 520 -430 520 -300 {lab=p2}
N 460 -430 520 -430 {lab=p2}
N 460 -500 460 -430 {lab=p2}
N 460 -500 480 -500 {lab=p2}
N 460 -570 460 -500 {lab=p2}
N 160 -570 460 -570 {lab=p2}
N 160 -570 160 -500 {lab=p2}
N 160 -500 180 -500 {lab=p2}
N 220 -470 220 -380 {lab=n1}
N 220 -380 220 -300 {lab=n1}
N 120 -380 220 -380 {lab=n1}
N 120 -380 120 -270 {lab=n1}
N 120 -270 180 -270 {lab=n1}
N 220 -380 420 -380 {lab=n1}
N 420 -380 420 -270 {lab=n1}
N 420 -270 480 -270 {lab=n1}
N 220 -240 220 -220 {lab=vss}
N 220 -220 220 600 {lab=vss}
N 220 -270 250 -270 {lab=vss}
N 250 -270 250 -220 {lab=vss}
N 220 -220 250 -220 {lab=vss}
N 520 -270 580 -270 {lab=vss}
N 580 -270 580 -220 {lab=vss}
N 580 -220 620 -220 {lab=vss}
N 620 -220 620 600 {lab=vss}
N 520 -240 520 -210 {lab=nr}
N 520 -210 520 -180 {lab=nr}
N 520 -120 520 -80 {}
N 520 -20 520 20 {}
N 520 80 520 120 {}
N 520 180 520 600 {lab=vss}
N 820 -600 820 -550 {lab=vdd}
N 820 -550 820 -530 {lab=vdd}
N 820 -500 850 -500 {lab=vdd}
N 850 -550 850 -500 {lab=vdd}
N 820 -550 850 -550 {lab=vdd}
N 700 -500 780 -500 {lab=vss}
N 700 -500 700 600 {lab=vss}
N 820 -470 820 -350 {lab=st}
N 820 -350 820 -300 {lab=st}
N 820 -350 940 -350 {lab=st}
N 940 -350 940 -270 {lab=st}
N 940 -270 980 -270 {lab=st}
N 420 -380 740 -380 {lab=n1}
N 740 -380 740 -270 {lab=n1}
N 740 -270 780 -270 {lab=n1}
N 820 -240 820 -220 {lab=vss}
N 820 -220 820 600 {lab=vss}
N 820 -270 850 -270 {lab=vss}
N 850 -270 850 -220 {lab=vss}
N 820 -220 850 -220 {lab=vss}
N 520 -430 1020 -430 {lab=p2}
N 1020 -430 1020 -300 {lab=p2}
N 1020 -240 1020 -200 {lab=n1}
N 1020 -200 1120 -200 {lab=n1}
N 1120 -380 1120 -200 {lab=n1}
N 1020 -270 1050 -270 {lab=vss}
N 1050 -270 1050 -140 {lab=vss}
N 880 -140 1050 -140 {lab=vss}
N 880 -140 880 600 {lab=vss}
N 740 -380 1120 -380 {lab=n1}
N 1120 -380 1260 -380 {lab=n1}
N 1260 -380 1460 -380 {lab=n1}
N 1460 -380 1460 -270 {lab=n1}
N 1460 -270 1480 -270 {lab=n1}
N 1260 -380 1260 -270 {lab=n1}
N 1260 -270 1280 -270 {lab=n1}
N 1320 -240 1320 -220 {lab=vss}
N 1320 -220 1320 600 {lab=vss}
N 1320 -270 1350 -270 {lab=vss}
N 1350 -270 1350 -220 {lab=vss}
N 1320 -220 1350 -220 {lab=vss}
N 1520 -240 1520 -220 {lab=vss}
N 1520 -220 1520 600 {lab=vss}
N 1520 -270 1550 -270 {lab=vss}
N 1550 -270 1550 -220 {lab=vss}
N 1520 -220 1550 -220 {lab=vss}
N 1320 -340 1320 -300 {lab=ib1}
N 1320 -340 1760 -340 {lab=ib1}
N 1520 -320 1520 -300 {lab=ib2}
N 1520 -320 1760 -320 {lab=ib2}
N 2000 -600 2000 -570 {lab=vdd}
N 2000 -510 2000 -490 {}
N 2000 -430 2000 -410 {}
N 2000 -350 2000 -330 {}
N 2000 -270 2000 -250 {}
N 2000 -190 2000 -170 {}
N 2000 -110 2000 -90 {}
N 2000 -30 2000 -20 {lab=vcm}
N 2000 -20 2000 -10 {lab=vcm}
N 2000 50 2000 70 {}
N 2000 130 2000 150 {}
N 2000 210 2000 230 {}
N 2000 290 2000 300 {lab=vcmota}
N 2000 300 2000 310 {lab=vcmota}
N 2000 370 2000 390 {}
N 2000 450 2000 470 {}
N 2000 530 2000 600 {lab=vss}
N 2000 -20 2200 -20 {lab=vcm}
N 2200 -20 2300 -20 {lab=vcm}
N 2300 -20 2400 -20 {lab=vcm}
N 2400 -20 2500 -20 {lab=vcm}
N 2500 -20 2760 -20 {lab=vcm}
N 2000 300 2200 300 {lab=vcmota}
N 2200 300 2300 300 {lab=vcmota}
N 2300 300 2400 300 {lab=vcmota}
N 2400 300 2500 300 {lab=vcmota}
N 2500 300 2760 300 {lab=vcmota}
N 2200 -20 2200 10 {lab=vcm}
N 2200 70 2200 140 {lab=vss}
N 2100 140 2200 140 {lab=vss}
N 2100 140 2100 600 {lab=vss}
N 2300 -20 2300 10 {lab=vcm}
N 2300 70 2300 140 {lab=vss}
N 2400 -50 2400 -20 {lab=vcm}
N 2400 -180 2400 -110 {lab=vdd}
N 2500 -50 2500 -20 {lab=vcm}
N 2500 -180 2500 -110 {lab=vdd}
N 2400 -180 2500 -180 {lab=vdd}
N 2500 -180 2600 -180 {lab=vdd}
N 2600 -600 2600 -180 {lab=vdd}
N 2200 140 2300 140 {lab=vss}
N 2200 300 2200 330 {lab=vcmota}
N 2200 390 2200 600 {lab=vss}
N 2300 300 2300 330 {lab=vcmota}
N 2300 390 2300 600 {lab=vss}
N 2400 300 2400 330 {lab=vcmota}
N 2400 390 2400 600 {lab=vss}
N 2500 270 2500 300 {lab=vcmota}
N 2500 160 2500 210 {lab=vdd}
N 2500 160 2600 160 {lab=vdd}
N 2600 -180 2600 160 {lab=vdd}
N -100 -600 220 -600 {lab=vdd}
N 220 -600 520 -600 {lab=vdd}
N 520 -600 820 -600 {lab=vdd}
N 820 -600 2000 -600 {lab=vdd}
N 2000 -600 2600 -600 {lab=vdd}
N -100 600 220 600 {lab=vss}
N 220 600 520 600 {lab=vss}
N 520 600 620 600 {lab=vss}
N 620 600 700 600 {lab=vss}
N 700 600 820 600 {lab=vss}
N 820 600 880 600 {lab=vss}
N 880 600 1320 600 {lab=vss}
N 1320 600 1520 600 {lab=vss}
N 1520 600 2000 600 {lab=vss}
N 2000 600 2100 600 {lab=vss}
N 2100 600 2200 600 {lab=vss}
N 2200 600 2300 600 {lab=vss}
N 2300 600 2400 600 {lab=vss}
