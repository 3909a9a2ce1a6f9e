v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l 4u: ratio error from the vds spread} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=p1 lab=n1}
C {lab_pin.sym} -20 -400 0 0 {name=p2 lab=p2}
C {lab_pin.sym} 20 -430 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=p4 lab=vdd}
T {vsg 0.58 v at ss -40 c leaves m2 0.4 v} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=p5 lab=p2}
C {lab_pin.sym} 380 -400 0 0 {name=p6 lab=p2}
C {lab_pin.sym} 420 -430 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=p8 lab=vdd}
T {unit device, 2.1 ua in weak inversion} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p9 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=p10 lab=n1}
C {lab_pin.sym} 20 -170 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=p12 lab=vss}
T {four units: k = 4, gm of m1 = ln(k)/r1} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p13 lab=p2}
C {lab_pin.sym} 380 -200 0 0 {name=p14 lab=n1}
C {lab_pin.sym} 420 -170 0 1 {name=p15 lab=nr}
C {lab_pin.sym} 420 -200 0 1 {name=p16 lab=vss}
T {35 kohm, 75 mv at 2.1 ua, 1 um wide} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=R1 w=1e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -90 0 0 {name=p17 lab=nr}
C {lab_pin.sym} 400 -30 0 0 {name=p18 lab=vss}
T {weak pull-up, 0.65 to 0.96 ua, m6 wins} 960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=p19 lab=st}
C {lab_pin.sym} 880 -400 0 0 {name=p20 lab=vss}
C {lab_pin.sym} 920 -430 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=p22 lab=vdd}
T {m1 copy, holds st below 30 mv live} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=p23 lab=st}
C {lab_pin.sym} 880 -200 0 0 {name=p24 lab=n1}
C {lab_pin.sym} 920 -170 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=p26 lab=vss}
T {pulls p2 into n1, vgs -0.27 v live} 1360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=p27 lab=p2}
C {lab_pin.sym} 1280 -300 0 0 {name=p28 lab=st}
C {lab_pin.sym} 1320 -270 0 1 {name=p29 lab=n1}
C {lab_pin.sym} 1320 -300 0 1 {name=p30 lab=vss}
T {4 units, vds 0.6 v against 0.3 v: 9.8 ua} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M8 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p31 lab=ib1}
C {lab_pin.sym} -20 100 0 0 {name=p32 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p34 lab=vss}
T {2 units: 4.9 ua at tt} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p35 lab=ib2}
C {lab_pin.sym} 380 100 0 0 {name=p36 lab=n1}
C {lab_pin.sym} 420 130 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=p38 lab=vss}
T {14 equal 8.6 kohm units, 10 ua, 30 kohm seen at vcm} 1840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R2 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 1800 -270 0 0 {name=p40 lab=da1}
C {sg13g2_pr/rppd.sym} 1940 -300 0 0 {name=R3 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -330 0 0 {name=p41 lab=da1}
C {lab_pin.sym} 1940 -270 0 0 {name=p42 lab=da2}
C {sg13g2_pr/rppd.sym} 2080 -300 0 0 {name=R4 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -330 0 0 {name=p43 lab=da2}
C {lab_pin.sym} 2080 -270 0 0 {name=p44 lab=da3}
C {sg13g2_pr/rppd.sym} 2220 -300 0 0 {name=R5 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -330 0 0 {name=p45 lab=da3}
C {lab_pin.sym} 2220 -270 0 0 {name=p46 lab=da4}
C {sg13g2_pr/rppd.sym} 2360 -300 0 0 {name=R6 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -330 0 0 {name=p47 lab=da4}
C {lab_pin.sym} 2360 -270 0 0 {name=p48 lab=da5}
C {sg13g2_pr/rppd.sym} 2500 -300 0 0 {name=R7 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -330 0 0 {name=p49 lab=da5}
C {lab_pin.sym} 2500 -270 0 0 {name=p50 lab=da6}
C {sg13g2_pr/rppd.sym} 2640 -300 0 0 {name=R8 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -330 0 0 {name=p51 lab=da6}
C {lab_pin.sym} 2640 -270 0 0 {name=p52 lab=vcm}
C {sg13g2_pr/rppd.sym} 2780 -300 0 0 {name=R9 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 -330 0 0 {name=p53 lab=vcm}
C {lab_pin.sym} 2780 -270 0 0 {name=p54 lab=db1}
C {sg13g2_pr/rppd.sym} 2920 -300 0 0 {name=R10 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -330 0 0 {name=p55 lab=db1}
C {lab_pin.sym} 2920 -270 0 0 {name=p56 lab=db2}
C {sg13g2_pr/rppd.sym} 3060 -300 0 0 {name=R11 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 -330 0 0 {name=p57 lab=db2}
C {lab_pin.sym} 3060 -270 0 0 {name=p58 lab=db3}
C {sg13g2_pr/rppd.sym} 3200 -300 0 0 {name=R12 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -330 0 0 {name=p59 lab=db3}
C {lab_pin.sym} 3200 -270 0 0 {name=p60 lab=vcmota}
T {3 of 14 units: 0.214 vdd, 20 kohm seen} 3380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3340 -300 0 0 {name=R13 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 -330 0 0 {name=p61 lab=vcmota}
C {lab_pin.sym} 3340 -270 0 0 {name=p62 lab=dc1}
C {sg13g2_pr/rppd.sym} 3480 -300 0 0 {name=R14 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3480 -330 0 0 {name=p63 lab=dc1}
C {lab_pin.sym} 3480 -270 0 0 {name=p64 lab=dc2}
C {sg13g2_pr/rppd.sym} 3620 -300 0 0 {name=R15 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 -330 0 0 {name=p65 lab=dc2}
C {lab_pin.sym} 3620 -270 0 0 {name=p66 lab=vss}
T {29 pf split to both rails, 0.9 us with the divider, 15 fc kick = 0.5 mv} 1780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=p67 lab=vcm}
C {lab_pin.sym} 1800 130 0 0 {name=p68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 100 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 70 0 0 {name=p69 lab=vcm}
C {lab_pin.sym} 1960 130 0 0 {name=p70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2120 100 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=p71 lab=vcm}
C {lab_pin.sym} 2120 130 0 0 {name=p72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2280 100 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 70 0 0 {name=p73 lab=vcm}
C {lab_pin.sym} 2280 130 0 0 {name=p74 lab=vdd}
T {29 pf, 1 of 4 to vdd tracks the ratio, 0.6 us} 1780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=p75 lab=vcmota}
C {lab_pin.sym} 1800 330 0 0 {name=p76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 300 0 0 {name=C6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 270 0 0 {name=p77 lab=vcmota}
C {lab_pin.sym} 1960 330 0 0 {name=p78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2120 300 0 0 {name=C7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=p79 lab=vcmota}
C {lab_pin.sym} 2120 330 0 0 {name=p80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 300 0 0 {name=C8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 270 0 0 {name=p81 lab=vcmota}
C {lab_pin.sym} 2280 330 0 0 {name=p82 lab=vdd}
C {iopin.sym} -300 -600 0 0 {name=p83 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p84 lab=vss}
C {opin.sym} -300 -520 0 0 {name=p85 lab=ib1}
C {opin.sym} -300 -480 0 0 {name=p86 lab=ib2}
C {opin.sym} -300 -440 0 0 {name=p87 lab=vcm}
C {opin.sym} -300 -400 0 0 {name=p88 lab=vcmota}
