v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -340 0 0 {name=p1 lab=inp}
C {ipin.sym} -360 -280 0 0 {name=p2 lab=inn}
C {opin.sym} 2000 40 0 0 {name=p3 lab=outp}
C {opin.sym} 2000 10 0 0 {name=p4 lab=outn}
C {ipin.sym} -360 -160 0 0 {name=p5 lab=vocm}
C {iopin.sym} -360 -440 0 1 {name=p6 lab=ibias}
C {iopin.sym} -360 -600 0 1 {name=p7 lab=vdd}
C {iopin.sym} -360 700 0 1 {name=p8 lab=vss}
N -360 -600 1600 -600 {lab=vdd}
N -360 700 1520 700 {lab=vss}
T {diode for the 10 ua bias, two units} -150 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MB1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -530 20 -600 {lab=vdd}
N 20 -500 20 -530 {lab=vdd}
N -20 -500 -20 -440 {lab=ibias}
N 20 -470 20 -440 {lab=ibias}
N -20 -440 20 -440 {lab=ibias}
N -360 -440 -20 -440 {lab=ibias}
N -20 -480 460 -480 {lab=ibias}
T {one unit each: 5 ua to the load,
cmfb tail and cascode references} 100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -500 0 0 {name=MB2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -530 140 -600 {lab=vdd}
N 140 -500 140 -530 {lab=vdd}
N 100 -500 100 -480 {lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -500 0 0 {name=MB3 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -530 260 -600 {lab=vdd}
N 260 -500 260 -530 {lab=vdd}
N 220 -500 220 -480 {lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=MB4 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -530 380 -600 {lab=vdd}
N 380 -500 380 -530 {lab=vdd}
N 340 -500 340 -480 {lab=ibias}
N 140 -470 140 450 {lab=nb}
C {lab_wire.sym} 140 300 3 0 {name=l1 lab=nb}
N 260 -470 260 570 {lab=nc}
C {lab_wire.sym} 260 300 3 0 {name=l2 lab=nc}
N 380 -470 380 450 {lab=vc}
C {lab_wire.sym} 380 300 3 0 {name=l3 lab=vc}
T {one load finger} 30 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 480 0 0 {name=MN1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 480 0 1 {name=l4 lab=vss}
N 100 480 100 420 {lab=nb}
N 100 420 140 420 {lab=nb}
N 140 510 140 540 {lab=nbs}
C {lab_wire.sym} 140 530 3 0 {name=l5 lab=nbs}
T {four times the
load degeneration} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 570 0 0 {name=RN1 w=2e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 600 140 700 {lab=vss}
T {cmfb tail reference} 170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 600 220 540 {lab=nc}
N 220 540 260 540 {lab=nc}
N 260 600 260 630 {lab=vss}
N 260 630 260 700 {lab=vss}
T {one cascode finger} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=MN3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 1 {name=l6 lab=vss}
N 340 480 340 420 {lab=vc}
N 340 420 380 420 {lab=vc}
N 380 510 380 540 {lab=vcr}
C {lab_wire.sym} 380 530 3 0 {name=l7 lab=vcr}
T {load drains 0.1 to
0.2 v over corners} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 570 0 0 {name=RN3 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 600 380 700 {lab=vss}
T {two units, 10 ua fixed tail} 420 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -500 0 0 {name=MT1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -530 500 -600 {lab=vdd}
N 500 -500 500 -530 {lab=vdd}
N 460 -500 460 -480 {lab=ibias}
T {30 ua tail set by
cmfb, fast cm loop} 560 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MT2 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l8 lab=cmc}
N 620 -530 620 -600 {lab=vdd}
N 620 -500 620 -530 {lab=vdd}
N 500 -470 500 -420 {lab=tail}
N 620 -470 620 -420 {lab=tail}
N 500 -420 920 -420 {lab=tail}
C {lab_wire.sym} 820 -420 0 0 {name=l9 lab=tail}
N -360 -340 680 -340 {lab=inp}
N -360 -280 860 -280 {lab=inn}
N 860 -280 860 -340 {lab=inn}
N 860 -340 880 -340 {lab=inn}
T {120 um2 in own well,
0.28 mv sigma} 740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=M1 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -370 720 -420 {lab=tail}
N 720 -340 720 -370 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=M2 l=2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -370 920 -420 {lab=tail}
N 920 -340 920 -370 {lab=tail}
N 720 -310 720 -130 {lab=xa}
C {lab_wire.sym} 720 -160 3 0 {name=l10 lab=xa}
N 920 -310 920 -130 {lab=xb}
C {lab_wire.sym} 920 -160 3 0 {name=l11 lab=xb}
T {cascode, low vdsat at ff hot} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M3C l=0.5u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M4C l=0.5u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l13 lab=vss}
N 380 -80 880 -80 {lab=vc}
N 680 -100 680 -80 {lab=vc}
N 880 -100 880 -80 {lab=vc}
N 720 -70 720 70 {lab=xla}
C {lab_wire.sym} 720 0 3 0 {name=l14 lab=xla}
N 920 -70 920 70 {lab=xlb}
C {lab_wire.sym} 920 0 3 0 {name=l15 lab=xlb}
T {256 um2 load, degenerated} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M3 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M4 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l17 lab=vss}
N 140 120 880 120 {lab=nb}
N 680 100 680 120 {lab=nb}
N 880 100 880 120 {lab=nb}
N 720 130 720 220 {lab=xsa}
C {lab_wire.sym} 720 180 3 0 {name=l18 lab=xsa}
N 920 130 920 220 {lab=xsb}
C {lab_wire.sym} 920 180 3 0 {name=l19 lab=xsb}
T {1 kohm, 20 mv drop} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 250 0 0 {name=R3 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 280 720 700 {lab=vss}
C {sg13g2_pr/rppd.sym} 920 250 0 0 {name=R4 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 920 280 920 700 {lab=vss}
N 720 -200 1000 -200 {lab=xa}
N 920 -250 1200 -250 {lab=xb}
T {zero near the
second pole} 1020 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -170 0 0 {name=RZA w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 -140 1000 -110 {lab=za}
C {lab_wire.sym} 1000 -125 3 0 {name=l20 lab=za}
T {2 pf miller cap,
sets sampled noise} 1020 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CCA model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1000 -50 1000 -20 {lab=outp}
N 1000 -20 1120 -20 {lab=outp}
N 1000 -200 1060 -200 {lab=xa}
N 1060 -200 1060 400 {lab=xa}
N 1060 400 1080 400 {lab=xa}
C {sg13g2_pr/rppd.sym} 1200 -220 0 0 {name=RZB w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -190 1200 -160 {lab=zb}
C {lab_wire.sym} 1200 -175 3 0 {name=l21 lab=zb}
C {sg13g2_pr/cap_cmim.sym} 1200 -130 0 0 {name=CCB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1200 -100 1200 -70 {lab=outn}
N 1200 -70 1320 -70 {lab=outn}
N 1200 -250 1260 -250 {lab=xb}
N 1260 -250 1260 400 {lab=xb}
N 1260 400 1280 400 {lab=xb}
T {nine units, 45 ua} 1140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M7 l=2u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l22 lab=ibias}
N 1120 -530 1120 -600 {lab=vdd}
N 1120 -500 1120 -530 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M8 l=2u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l23 lab=ibias}
N 1320 -530 1320 -600 {lab=vdd}
N 1320 -500 1320 -530 {lab=vdd}
N 1120 -470 1120 370 {lab=outp}
N 1320 -470 1320 370 {lab=outn}
T {45 ua, xa 0.33 to 0.36 v} 1140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M5 l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 400 1120 430 {lab=vss}
N 1120 430 1120 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M6 l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 400 1320 430 {lab=vss}
N 1320 430 1320 700 {lab=vss}
T {diode, 1:6 into mt2} 1340 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -500 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 -530 1440 -600 {lab=vdd}
N 1440 -500 1440 -530 {lab=vdd}
N 1400 -500 1400 -440 {lab=cmc}
N 1400 -440 1440 -440 {lab=cmc}
T {balances m11} 1620 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -500 0 0 {name=M12 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 -530 1600 -600 {lab=vdd}
N 1600 -500 1600 -530 {lab=vdd}
N 1560 -500 1560 -440 {lab=cmd}
N 1560 -440 1600 -440 {lab=cmd}
N 1440 -470 1440 370 {lab=cmc}
C {lab_wire.sym} 1440 200 3 0 {name=l31 lab=cmc}
N 1600 -470 1600 370 {lab=cmd}
C {lab_wire.sym} 1600 200 3 0 {name=l24 lab=cmd}
T {cmfb pair} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 400 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 400 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 400 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1560 400 0 0 {name=l27 lab=vocm}
N 1440 430 1440 480 {lab=ct}
N 1600 430 1600 480 {lab=ct}
N 1440 480 1600 480 {lab=ct}
N 1520 480 1520 530 {lab=ct}
C {lab_wire.sym} 1520 505 3 0 {name=l28 lab=ct}
T {10 ua cmfb tail} 1540 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=MCT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 560 0 0 {name=l29 lab=nc}
N 1520 560 1520 590 {lab=vss}
N 1520 590 1520 700 {lab=vss}
N 1120 40 1760 40 {lab=outp}
N 1760 40 2000 40 {lab=outp}
N 1700 40 1700 70 {lab=outp}
N 1760 40 1760 70 {lab=outp}
N 1320 10 1900 10 {lab=outn}
N 1900 10 2000 10 {lab=outn}
N 1840 10 1840 70 {lab=outn}
N 1900 10 1900 70 {lab=outn}
T {0.5 mohm sense} 1640 -40 0 0 0.2 0.2 {}
T {four sections,
as drawn} 1960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=RSA1 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 190 0 0 {name=RSA2 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 280 0 0 {name=RSA3 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 370 0 0 {name=RSA4 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=RSB1 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 190 0 0 {name=RSB2 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 280 0 0 {name=RSB3 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 370 0 0 {name=RSB4 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1700 130 1700 160 {}
N 1700 220 1700 250 {}
N 1700 310 1700 340 {}
N 1900 130 1900 160 {}
N 1900 220 1900 250 {}
N 1900 310 1900 340 {}
T {200 ff, swamps
sense parasitics} 1760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 100 0 0 {name=CSA model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1840 100 0 0 {name=CSB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 1700 400 1700 460 {lab=cms}
N 1760 130 1760 460 {lab=cms}
N 1840 130 1840 460 {lab=cms}
N 1900 400 1900 460 {lab=cms}
N 1650 460 1900 460 {lab=cms}
N 1650 160 1650 460 {lab=cms}
N 1380 160 1650 160 {lab=cms}
C {lab_wire.sym} 1800 460 0 0 {name=l30 lab=cms}
N 1380 160 1380 400 {lab=cms}
N 1380 400 1400 400 {lab=cms}
