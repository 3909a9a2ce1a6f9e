v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 5 ua bias, two units} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {one unit, 2.5 ua to load reference} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=p5 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=p8 lab=vdd}
T {one unit, 2.5 ua to cmfb tail reference} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB3 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=p9 lab=nc}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=p12 lab=vdd}
T {one load finger} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p13 lab=nb}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=nb}
C {lab_pin.sym} 920 30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p16 lab=vss}
T {cmfb tail reference} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 lab=nc}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=nc}
C {lab_pin.sym} 1220 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
T {two units, 5 ua fixed tail} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MT1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=p21 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=p22 lab=ibias}
C {lab_pin.sym} 1520 -30 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=p24 lab=vdd}
T {5 ua tail set by cmfb, 2:1 on m11} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p25 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=p26 lab=cmc}
C {lab_pin.sym} 20 230 0 1 {name=p27 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=p28 lab=vdd}
T {own well, l=2u for gain at ff hot} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=p29 lab=xa}
C {lab_pin.sym} 280 260 0 0 {name=p30 lab=inp}
C {lab_pin.sym} 320 230 0 1 {name=p31 lab=tail}
C {lab_pin.sym} 320 260 0 1 {name=p32 lab=tail}
T {own well, l=2u for gain at ff hot} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=p33 lab=xb}
C {lab_pin.sym} 580 260 0 0 {name=p34 lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=p35 lab=tail}
C {lab_pin.sym} 620 260 0 1 {name=p36 lab=tail}
T {5 ua load, two fingers} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=p37 lab=xla}
C {lab_pin.sym} 880 260 0 0 {name=p38 lab=nb}
C {lab_pin.sym} 920 290 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=p40 lab=vss}
T {5 ua load, two fingers} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=p41 lab=xlb}
C {lab_pin.sym} 1180 260 0 0 {name=p42 lab=nb}
C {lab_pin.sym} 1220 290 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=p44 lab=vss}
T {10 ua second stage, l=3u for gain} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M5 l=3u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=p45 lab=outp}
C {lab_pin.sym} 1480 260 0 0 {name=p46 lab=xa}
C {lab_pin.sym} 1520 290 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=p48 lab=vss}
T {10 ua second stage, l=3u for gain} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M6 l=3u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p49 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=p50 lab=xb}
C {lab_pin.sym} 20 550 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=p52 lab=vss}
T {four units, 10 ua} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=p53 lab=outp}
C {lab_pin.sym} 280 520 0 0 {name=p54 lab=ibias}
C {lab_pin.sym} 320 490 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=p56 lab=vdd}
T {four units, 10 ua} 540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=p57 lab=outn}
C {lab_pin.sym} 580 520 0 0 {name=p58 lab=ibias}
C {lab_pin.sym} 620 490 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=p60 lab=vdd}
T {zero past the second pole, 77 deg at ff} 840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RZA w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=p61 lab=xa}
C {lab_pin.sym} 900 550 0 1 {name=p62 lab=za}
T {zero past the second pole, 77 deg at ff} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RZB w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=p63 lab=xb}
C {lab_pin.sym} 1200 550 0 1 {name=p64 lab=zb}
T {1 pf miller cap} 1440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CCA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=p65 lab=za}
C {lab_pin.sym} 1500 550 0 1 {name=p66 lab=outp}
T {1 pf miller cap} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CCB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=p67 lab=zb}
C {lab_pin.sym} 0 810 0 1 {name=p68 lab=outn}
T {2 mohm sense, keeps 2nd stage gain} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=RSA w=0.5e-6 l=3840e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 1 {name=p69 lab=outp}
C {lab_pin.sym} 300 810 0 1 {name=p70 lab=cms}
T {2 mohm sense, keeps 2nd stage gain} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=RSB w=0.5e-6 l=3840e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=p71 lab=outn}
C {lab_pin.sym} 600 810 0 1 {name=p72 lab=cms}
T {100 ff bypass} 840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=CSA model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=p73 lab=outp}
C {lab_pin.sym} 900 810 0 1 {name=p74 lab=cms}
T {100 ff bypass} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CSB model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=p75 lab=outn}
C {lab_pin.sym} 1200 810 0 1 {name=p76 lab=cms}
T {cmfb pair} 1440 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=p77 lab=cmc}
C {lab_pin.sym} 1480 780 0 0 {name=p78 lab=cms}
C {lab_pin.sym} 1520 810 0 1 {name=p79 lab=ct}
C {lab_pin.sym} 1520 780 0 1 {name=p80 lab=vss}
T {cmfb pair} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p81 lab=cmd}
C {lab_pin.sym} -20 1040 0 0 {name=p82 lab=vocm}
C {lab_pin.sym} 20 1070 0 1 {name=p83 lab=ct}
C {lab_pin.sym} 20 1040 0 1 {name=p84 lab=vss}
T {5 ua cmfb tail} 240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MCT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=p85 lab=ct}
C {lab_pin.sym} 280 1040 0 0 {name=p86 lab=nc}
C {lab_pin.sym} 320 1070 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=p88 lab=vss}
T {diode, 1:2 into mt2} 540 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=M11 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=p89 lab=cmc}
C {lab_pin.sym} 580 1040 0 0 {name=p90 lab=cmc}
C {lab_pin.sym} 620 1010 0 1 {name=p91 lab=vdd}
C {lab_pin.sym} 620 1040 0 1 {name=p92 lab=vdd}
T {balances m11} 840 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=M12 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=p93 lab=cmd}
C {lab_pin.sym} 880 1040 0 0 {name=p94 lab=cmd}
C {lab_pin.sym} 920 1010 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=p96 lab=vdd}
C {ipin.sym} -300 -300 0 0 {name=p97 lab=inp}
C {ipin.sym} -100 -300 0 0 {name=p98 lab=inn}
C {opin.sym} 100 -300 0 0 {name=p99 lab=outp}
C {opin.sym} 300 -300 0 0 {name=p100 lab=outn}
C {ipin.sym} -300 -340 0 0 {name=p101 lab=vocm}
C {iopin.sym} -100 -340 0 0 {name=p102 lab=ibias}
C {iopin.sym} 100 -340 0 0 {name=p103 lab=vdd}
C {iopin.sym} 300 -340 0 0 {name=p104 lab=vss}
T {cascode, 60 db at ff hot} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1300 0 0 {name=M3C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1270 0 1 {name=p201 lab=xa}
C {lab_pin.sym} 40 1300 0 0 {name=p202 lab=vc}
C {lab_pin.sym} 80 1330 0 1 {name=p203 lab=xla}
C {lab_pin.sym} 80 1300 0 1 {name=p204 lab=vss}
T {cascode, 60 db at ff hot} 300 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=M4C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=p205 lab=xb}
C {lab_pin.sym} 340 1300 0 0 {name=p206 lab=vc}
C {lab_pin.sym} 380 1330 0 1 {name=p207 lab=xlb}
C {lab_pin.sym} 380 1300 0 1 {name=p208 lab=vss}
T {one unit, 2.5 ua to cascode bias} 600 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1300 0 0 {name=MB4 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1330 0 1 {name=p209 lab=vc}
C {lab_pin.sym} 640 1300 0 0 {name=p210 lab=ibias}
C {lab_pin.sym} 680 1270 0 1 {name=p211 lab=vdd}
C {lab_pin.sym} 680 1300 0 1 {name=p212 lab=vdd}
T {cascode gate one vgs plus 0.13 v} 900 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MN3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=p213 lab=vc}
C {lab_pin.sym} 940 1300 0 0 {name=p214 lab=vc}
C {lab_pin.sym} 980 1330 0 1 {name=p215 lab=vcr}
C {lab_pin.sym} 980 1300 0 1 {name=p216 lab=vss}
T {73 kohm, load drains 0.17 v at ff 1.08 v hot} 1200 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RN3 w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1270 0 1 {name=p217 lab=vcr}
C {lab_pin.sym} 1260 1330 0 1 {name=p218 lab=vss}
