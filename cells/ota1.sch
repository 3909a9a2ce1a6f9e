v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 10 ua bias, two units} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {one unit, 5 ua to load reference} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=p5 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=p8 lab=vdd}
T {one unit, 5 ua to cmfb tail reference} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB3 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=p9 lab=nc}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=p12 lab=vdd}
T {one unit, 5 ua to cascode bias} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB4 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=p13 lab=vc}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} 920 -30 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=p16 lab=vdd}
T {one load finger} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=nb}
C {lab_pin.sym} 1220 30 0 1 {name=p19 lab=nbs}
C {lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
T {four times the load degeneration} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RN1 w=2e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=p21 lab=nbs}
C {lab_pin.sym} 1500 30 0 1 {name=p22 lab=vss}
T {cmfb tail reference} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p23 lab=nc}
C {lab_pin.sym} -20 260 0 0 {name=p24 lab=nc}
C {lab_pin.sym} 20 290 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=p26 lab=vss}
T {one cascode finger} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=p27 lab=vc}
C {lab_pin.sym} 280 260 0 0 {name=p28 lab=vc}
C {lab_pin.sym} 320 290 0 1 {name=p29 lab=vcr}
C {lab_pin.sym} 320 260 0 1 {name=p30 lab=vss}
T {load drains 0.1 to 0.2 v over corners} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=RN3 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=p31 lab=vcr}
C {lab_pin.sym} 600 290 0 1 {name=p32 lab=vss}
T {two units, 10 ua fixed tail} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MT1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=p33 lab=tail}
C {lab_pin.sym} 880 260 0 0 {name=p34 lab=ibias}
C {lab_pin.sym} 920 230 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=p36 lab=vdd}
T {30 ua tail set by cmfb, fast cm loop} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MT2 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=p37 lab=tail}
C {lab_pin.sym} 1180 260 0 0 {name=p38 lab=cmc}
C {lab_pin.sym} 1220 230 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=p40 lab=vdd}
T {120 um2 in own well, 0.28 mv sigma} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=M1 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=p41 lab=xa}
C {lab_pin.sym} 1480 260 0 0 {name=p42 lab=inp}
C {lab_pin.sym} 1520 230 0 1 {name=p43 lab=tail}
C {lab_pin.sym} 1520 260 0 1 {name=p44 lab=tail}
T {120 um2 in own well, 0.28 mv sigma} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M2 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p45 lab=xb}
C {lab_pin.sym} -20 520 0 0 {name=p46 lab=inn}
C {lab_pin.sym} 20 490 0 1 {name=p47 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=p48 lab=tail}
T {256 um2 load, degenerated} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M3 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=p49 lab=xla}
C {lab_pin.sym} 280 520 0 0 {name=p50 lab=nb}
C {lab_pin.sym} 320 550 0 1 {name=p51 lab=xsa}
C {lab_pin.sym} 320 520 0 1 {name=p52 lab=vss}
T {256 um2 load, degenerated} 540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M4 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=p53 lab=xlb}
C {lab_pin.sym} 580 520 0 0 {name=p54 lab=nb}
C {lab_pin.sym} 620 550 0 1 {name=p55 lab=xsb}
C {lab_pin.sym} 620 520 0 1 {name=p56 lab=vss}
T {1 kohm, 20 mv drop} 840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R3 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=p57 lab=xsa}
C {lab_pin.sym} 900 550 0 1 {name=p58 lab=vss}
T {1 kohm, 20 mv drop} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R4 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=p59 lab=xsb}
C {lab_pin.sym} 1200 550 0 1 {name=p60 lab=vss}
T {cascode, low vdsat at ff hot} 1440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M3C l=0.5u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=p61 lab=xa}
C {lab_pin.sym} 1480 520 0 0 {name=p62 lab=vc}
C {lab_pin.sym} 1520 550 0 1 {name=p63 lab=xla}
C {lab_pin.sym} 1520 520 0 1 {name=p64 lab=vss}
T {cascode, low vdsat at ff hot} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M4C l=0.5u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p65 lab=xb}
C {lab_pin.sym} -20 780 0 0 {name=p66 lab=vc}
C {lab_pin.sym} 20 810 0 1 {name=p67 lab=xlb}
C {lab_pin.sym} 20 780 0 1 {name=p68 lab=vss}
T {45 ua, xa 0.33 to 0.36 v} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M5 l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=p69 lab=outp}
C {lab_pin.sym} 280 780 0 0 {name=p70 lab=xa}
C {lab_pin.sym} 320 810 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=p72 lab=vss}
T {45 ua, xa 0.33 to 0.36 v} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M6 l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=p73 lab=outn}
C {lab_pin.sym} 580 780 0 0 {name=p74 lab=xb}
C {lab_pin.sym} 620 810 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=p76 lab=vss}
T {nine units, 45 ua} 840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M7 l=2u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=p77 lab=outp}
C {lab_pin.sym} 880 780 0 0 {name=p78 lab=ibias}
C {lab_pin.sym} 920 750 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 920 780 0 1 {name=p80 lab=vdd}
T {nine units, 45 ua} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M8 l=2u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=p81 lab=outn}
C {lab_pin.sym} 1180 780 0 0 {name=p82 lab=ibias}
C {lab_pin.sym} 1220 750 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=p84 lab=vdd}
T {zero near the second pole} 1440 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=RZA w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 750 0 1 {name=p85 lab=xa}
C {lab_pin.sym} 1500 810 0 1 {name=p86 lab=za}
T {zero near the second pole} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RZB w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=p87 lab=xb}
C {lab_pin.sym} 0 1070 0 1 {name=p88 lab=zb}
T {2 pf miller cap, sets sampled noise} 240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=CCA model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=p89 lab=za}
C {lab_pin.sym} 300 1070 0 1 {name=p90 lab=outp}
T {2 pf miller cap, sets sampled noise} 540 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=CCB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 1 {name=p91 lab=zb}
C {lab_pin.sym} 600 1070 0 1 {name=p92 lab=outn}
T {0.5 mohm sense} 840 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=RSA w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 1 {name=p93 lab=outp}
C {lab_pin.sym} 900 1070 0 1 {name=p94 lab=cms}
T {0.5 mohm sense} 1140 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RSB w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 1 {name=p95 lab=outn}
C {lab_pin.sym} 1200 1070 0 1 {name=p96 lab=cms}
T {200 ff, swamps sense parasitics} 1440 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=CSA model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 1 {name=p97 lab=outp}
C {lab_pin.sym} 1500 1070 0 1 {name=p98 lab=cms}
T {200 ff, swamps sense parasitics} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CSB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=p99 lab=outn}
C {lab_pin.sym} 0 1330 0 1 {name=p100 lab=cms}
T {cmfb pair} 240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=p101 lab=cmc}
C {lab_pin.sym} 280 1300 0 0 {name=p102 lab=cms}
C {lab_pin.sym} 320 1330 0 1 {name=p103 lab=ct}
C {lab_pin.sym} 320 1300 0 1 {name=p104 lab=vss}
T {cmfb pair} 540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=p105 lab=cmd}
C {lab_pin.sym} 580 1300 0 0 {name=p106 lab=vocm}
C {lab_pin.sym} 620 1330 0 1 {name=p107 lab=ct}
C {lab_pin.sym} 620 1300 0 1 {name=p108 lab=vss}
T {10 ua cmfb tail} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MCT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=p109 lab=ct}
C {lab_pin.sym} 880 1300 0 0 {name=p110 lab=nc}
C {lab_pin.sym} 920 1330 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=p112 lab=vss}
T {diode, 1:6 into mt2} 1140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=p113 lab=cmc}
C {lab_pin.sym} 1180 1300 0 0 {name=p114 lab=cmc}
C {lab_pin.sym} 1220 1270 0 1 {name=p115 lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=p116 lab=vdd}
T {balances m11} 1440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M12 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=p117 lab=cmd}
C {lab_pin.sym} 1480 1300 0 0 {name=p118 lab=cmd}
C {lab_pin.sym} 1520 1270 0 1 {name=p119 lab=vdd}
C {lab_pin.sym} 1520 1300 0 1 {name=p120 lab=vdd}
C {ipin.sym} -300 -300 0 0 {name=p121 lab=inp}
C {ipin.sym} -100 -300 0 0 {name=p122 lab=inn}
C {opin.sym} 100 -300 0 0 {name=p123 lab=outp}
C {opin.sym} 300 -300 0 0 {name=p124 lab=outn}
C {ipin.sym} -300 -340 0 0 {name=p125 lab=vocm}
C {iopin.sym} -100 -340 0 0 {name=p126 lab=ibias}
C {iopin.sym} 100 -340 0 0 {name=p127 lab=vdd}
C {iopin.sym} 300 -340 0 0 {name=p128 lab=vss}
