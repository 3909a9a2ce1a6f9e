v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive side} 20 -120 0 0 0.3 0.3 {}
T {input tg, ron under 2 kohm at ss -40c} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 1 0 {name=MINPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 3 0 {name=MINPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -20 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 3 0 {name=l2 lab=sinb}
C {lab_pin.sym} 100 140 1 0 {name=l3 lab=sin}
C {lab_pin.sym} 100 180 3 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=vinp}
N 70 -20 70 80 {lab=vinp}
N 70 80 70 180 {lab=vinp}
N 70 80 20 80 {lab=vinp}
N 130 -20 130 80 {lab=lp}
N 130 80 130 180 {lab=lp}
N 130 180 130 300 {lab=lp}
N 130 300 130 500 {lab=lp}
N 130 500 130 620 {lab=lp}
N 130 620 130 820 {lab=lp}
N 130 820 130 940 {lab=lp}
N 130 940 130 1140 {lab=lp}
T {test tg, same as input for equal injection} 150 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 1 0 {name=MTMPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 3 0 {name=MTMPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 300 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 340 3 0 {name=l7 lab=scmb}
C {lab_pin.sym} 100 460 1 0 {name=l8 lab=scm}
C {lab_pin.sym} 100 500 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=vcm}
N 70 300 70 400 {lab=vcm}
N 70 400 70 500 {lab=vcm}
N 70 400 20 400 {lab=vcm}
T {reference tgs, as input} 150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 1 0 {name=MRPPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 3 0 {name=MRPPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 620 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 100 660 3 0 {name=l12 lab=dpb}
C {lab_pin.sym} 100 780 1 0 {name=l13 lab=dp}
C {lab_pin.sym} 100 820 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l15 lab=vrefp}
N 70 620 70 720 {lab=vrefp}
N 70 720 70 820 {lab=vrefp}
N 70 720 20 720 {lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 1 0 {name=MRNPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 3 0 {name=MRNPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 940 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 100 980 3 0 {name=l17 lab=dnb}
C {lab_pin.sym} 100 1100 1 0 {name=l18 lab=dn}
C {lab_pin.sym} 100 1140 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l20 lab=vrefn}
N 70 940 70 1040 {lab=vrefn}
N 70 1040 70 1140 {lab=vrefn}
N 70 1040 20 1040 {lab=vrefn}
T {right plate to vcmota, 0.9 v drive} 500 615 0 0 0.2 0.2 {}
T {right plate to summing node} 500 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 3 0 {name=MSAP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 3 0 {name=MSBP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 500 1 0 {name=l21 lab=vss}
C {lab_pin.sym} 560 540 3 0 {name=l22 lab=p2}
C {lab_pin.sym} 560 720 1 0 {name=l23 lab=vss}
C {lab_pin.sym} 560 760 3 0 {name=l24 lab=p1}
C {lab_pin.sym} 590 720 0 1 {name=l25 lab=vcmota}
N 430 80 430 140 {lab=rp}
N 430 140 430 200 {lab=rp}
N 430 200 430 260 {lab=rp}
N 430 260 430 320 {lab=rp}
N 430 320 430 380 {lab=rp}
N 430 380 430 500 {lab=rp}
N 430 500 430 720 {lab=rp}
N 430 500 530 500 {lab=rp}
N 430 720 530 720 {lab=rp}
T {reset, static only} 450 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 1 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 880 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 840 1 0 {name=l27 lab=rst}
C {lab_pin.sym} 590 880 0 0 {name=l28 lab=vcmota}
N 590 500 650 500 {lab=sp}
N 650 500 650 880 {lab=sp}
T {output short, keeps rst off the vcm line} 900 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 1280 0 0 {name=MZOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 1280 2 1 {name=MZOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 910 1280 0 0 {name=l29 lab=rst}
C {lab_pin.sym} 950 1280 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1070 1280 0 0 {name=l31 lab=rstb}
C {lab_pin.sym} 1110 1280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1520 1180 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1520 1380 0 1 {name=l34 lab=outp}
N 950 1180 950 1250 {lab=outn}
N 950 1310 950 1380 {lab=outp}
N 1110 1180 1110 1250 {lab=outn}
N 1110 1310 1110 1380 {lab=outp}
N 830 1100 830 1180 {lab=outn}
N 830 1180 950 1180 {lab=outn}
N 950 1180 1110 1180 {lab=outn}
N 1110 1180 1270 1180 {lab=outn}
N 1270 1180 1430 1180 {lab=outn}
N 1430 1180 1520 1180 {lab=outn}
N 830 1380 950 1380 {lab=outp}
N 950 1380 1110 1380 {lab=outp}
N 1110 1380 1270 1380 {lab=outp}
N 1270 1380 1430 1380 {lab=outp}
N 1430 1380 1520 1380 {lab=outp}
N 830 1380 830 1640 {lab=outp}
T {negative side} 20 1440 0 0 0.3 0.3 {}
T {input tg, ron under 2 kohm at ss -40c} 150 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1720 1 0 {name=MINNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 3 0 {name=MINNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1540 1 0 {name=l35 lab=vdd}
C {lab_pin.sym} 100 1580 3 0 {name=l36 lab=sinb}
C {lab_pin.sym} 100 1700 1 0 {name=l37 lab=sin}
C {lab_pin.sym} 100 1740 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 1640 0 0 {name=l39 lab=vinn}
N 70 1540 70 1640 {lab=vinn}
N 70 1640 70 1740 {lab=vinn}
N 70 1640 20 1640 {lab=vinn}
N 130 1540 130 1640 {lab=ln}
N 130 1640 130 1740 {lab=ln}
N 130 1740 130 1860 {lab=ln}
N 130 1860 130 2060 {lab=ln}
N 130 2060 130 2180 {lab=ln}
N 130 2180 130 2380 {lab=ln}
N 130 2380 130 2500 {lab=ln}
N 130 2500 130 2700 {lab=ln}
T {test tg, same as input for equal injection} 150 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2040 1 0 {name=MTMNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1880 3 0 {name=MTMNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1860 1 0 {name=l40 lab=vdd}
C {lab_pin.sym} 100 1900 3 0 {name=l41 lab=scmb}
C {lab_pin.sym} 100 2020 1 0 {name=l42 lab=scm}
C {lab_pin.sym} 100 2060 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l44 lab=vcm}
N 70 1860 70 1960 {lab=vcm}
N 70 1960 70 2060 {lab=vcm}
N 70 1960 20 1960 {lab=vcm}
T {reference tgs, as input} 150 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2360 1 0 {name=MRPNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2200 3 0 {name=MRPNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2180 1 0 {name=l45 lab=vdd}
C {lab_pin.sym} 100 2220 3 0 {name=l46 lab=dpb}
C {lab_pin.sym} 100 2340 1 0 {name=l47 lab=dp}
C {lab_pin.sym} 100 2380 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 2280 0 0 {name=l49 lab=vrefn}
N 70 2180 70 2280 {lab=vrefn}
N 70 2280 70 2380 {lab=vrefn}
N 70 2280 20 2280 {lab=vrefn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2680 1 0 {name=MRNNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2520 3 0 {name=MRNNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2500 1 0 {name=l50 lab=vdd}
C {lab_pin.sym} 100 2540 3 0 {name=l51 lab=dnb}
C {lab_pin.sym} 100 2660 1 0 {name=l52 lab=dn}
C {lab_pin.sym} 100 2700 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l54 lab=vrefp}
N 70 2500 70 2600 {lab=vrefp}
N 70 2600 70 2700 {lab=vrefp}
N 70 2600 20 2600 {lab=vrefp}
T {right plate to vcmota, 0.9 v drive} 500 2175 0 0 0.2 0.2 {}
T {right plate to summing node} 500 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2300 3 0 {name=MSAN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2080 3 0 {name=MSBN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2060 1 0 {name=l55 lab=vss}
C {lab_pin.sym} 560 2100 3 0 {name=l56 lab=p2}
C {lab_pin.sym} 560 2280 1 0 {name=l57 lab=vss}
C {lab_pin.sym} 560 2320 3 0 {name=l58 lab=p1}
C {lab_pin.sym} 590 2280 0 1 {name=l59 lab=vcmota}
N 430 1640 430 1700 {lab=rn}
N 430 1700 430 1760 {lab=rn}
N 430 1760 430 1820 {lab=rn}
N 430 1820 430 1880 {lab=rn}
N 430 1880 430 1940 {lab=rn}
N 430 1940 430 2060 {lab=rn}
N 430 2060 430 2280 {lab=rn}
N 430 2060 530 2060 {lab=rn}
N 430 2280 530 2280 {lab=rn}
T {reset, static only} 450 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2420 1 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2440 3 0 {name=l60 lab=vss}
C {lab_pin.sym} 620 2400 1 0 {name=l61 lab=rst}
C {lab_pin.sym} 590 2440 0 0 {name=l62 lab=vcmota}
N 590 2060 650 2060 {lab=sn}
N 650 2060 650 2440 {lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1280 2 1 {name=MZONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1410 1280 0 0 {name=MZONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1280 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 1270 1280 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1390 1280 0 0 {name=l65 lab=rstb}
C {lab_pin.sym} 1430 1280 0 1 {name=l66 lab=vdd}
N 1270 1180 1270 1250 {lab=outn}
N 1270 1310 1270 1380 {lab=outp}
N 1430 1180 1430 1250 {lab=outn}
N 1430 1310 1430 1380 {lab=outp}
T {local reset inverter, static, at the reset switch sizes} 1140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MRSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1320 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1380 250 0 1 {name=l71 lab=rstb}
C {lab_pin.sym} 1220 250 0 0 {name=l72 lab=rst}
N 1320 230 1320 250 {lab=rstb}
N 1320 250 1320 270 {lab=rstb}
N 1320 250 1380 250 {lab=rstb}
N 1280 200 1280 250 {lab=rst}
N 1280 250 1280 300 {lab=rst}
N 1280 250 1220 250 {lab=rst}
T {cs1 1.5 pf as 6 units of 250 ff
(12.86 um side), kt/c at 125 c} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 80 1 0 {name=CSP1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 140 1 0 {name=CSP2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 200 1 0 {name=CSP3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 260 1 0 {name=CSP4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 320 1 0 {name=CSP5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 380 1 0 {name=CSP6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
N 130 80 370 80 {lab=lp}
N 370 80 370 140 {lab=lp}
N 370 140 370 200 {lab=lp}
N 370 200 370 260 {lab=lp}
N 370 260 370 320 {lab=lp}
N 370 320 370 380 {lab=lp}
T {ci1 4.5 pf as 18 units, a1 = 1/3} 850 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 80 3 0 {name=CIP1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 140 3 0 {name=CIP2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 200 3 0 {name=CIP3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 260 3 0 {name=CIP4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 320 3 0 {name=CIP5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 380 3 0 {name=CIP6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 440 3 0 {name=CIP7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 500 3 0 {name=CIP8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 560 3 0 {name=CIP9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 620 3 0 {name=CIP10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 680 3 0 {name=CIP11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 740 3 0 {name=CIP12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 800 3 0 {name=CIP13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 860 3 0 {name=CIP14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 920 3 0 {name=CIP15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 980 3 0 {name=CIP16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1040 3 0 {name=CIP17 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1100 3 0 {name=CIP18 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 770 0 1 0 {name=l73 lab=sp}
N 650 500 770 500 {lab=sp}
N 770 0 770 80 {lab=sp}
N 770 80 770 140 {lab=sp}
N 770 140 770 200 {lab=sp}
N 770 200 770 260 {lab=sp}
N 770 260 770 320 {lab=sp}
N 770 320 770 380 {lab=sp}
N 770 380 770 440 {lab=sp}
N 770 440 770 500 {lab=sp}
N 770 500 770 560 {lab=sp}
N 770 560 770 620 {lab=sp}
N 770 620 770 680 {lab=sp}
N 770 680 770 740 {lab=sp}
N 770 740 770 800 {lab=sp}
N 770 800 770 860 {lab=sp}
N 770 860 770 920 {lab=sp}
N 770 920 770 980 {lab=sp}
N 770 980 770 1040 {lab=sp}
N 770 1040 770 1100 {lab=sp}
N 830 80 830 140 {lab=outn}
N 830 140 830 200 {lab=outn}
N 830 200 830 260 {lab=outn}
N 830 260 830 320 {lab=outn}
N 830 320 830 380 {lab=outn}
N 830 380 830 440 {lab=outn}
N 830 440 830 500 {lab=outn}
N 830 500 830 560 {lab=outn}
N 830 560 830 620 {lab=outn}
N 830 620 830 680 {lab=outn}
N 830 680 830 740 {lab=outn}
N 830 740 830 800 {lab=outn}
N 830 800 830 860 {lab=outn}
N 830 860 830 920 {lab=outn}
N 830 920 830 980 {lab=outn}
N 830 980 830 1040 {lab=outn}
N 830 1040 830 1100 {lab=outn}
T {cs1 1.5 pf as 6 units of 250 ff
(12.86 um side)} 350 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1640 1 0 {name=CSN1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1700 1 0 {name=CSN2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1760 1 0 {name=CSN3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1820 1 0 {name=CSN4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1880 1 0 {name=CSN5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1940 1 0 {name=CSN6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
N 130 1640 370 1640 {lab=ln}
N 370 1640 370 1700 {lab=ln}
N 370 1700 370 1760 {lab=ln}
N 370 1760 370 1820 {lab=ln}
N 370 1820 370 1880 {lab=ln}
N 370 1880 370 1940 {lab=ln}
T {ci1 4.5 pf as 18 units, a1 = 1/3} 850 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1640 3 0 {name=CIN1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1700 3 0 {name=CIN2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1760 3 0 {name=CIN3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1820 3 0 {name=CIN4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1880 3 0 {name=CIN5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1940 3 0 {name=CIN6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2000 3 0 {name=CIN7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2060 3 0 {name=CIN8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2120 3 0 {name=CIN9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2180 3 0 {name=CIN10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2240 3 0 {name=CIN11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2300 3 0 {name=CIN12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2360 3 0 {name=CIN13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2420 3 0 {name=CIN14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2480 3 0 {name=CIN15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2540 3 0 {name=CIN16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2600 3 0 {name=CIN17 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 2660 3 0 {name=CIN18 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 770 1560 1 0 {name=l74 lab=sn}
N 650 2060 770 2060 {lab=sn}
N 770 1560 770 1640 {lab=sn}
N 770 1640 770 1700 {lab=sn}
N 770 1700 770 1760 {lab=sn}
N 770 1760 770 1820 {lab=sn}
N 770 1820 770 1880 {lab=sn}
N 770 1880 770 1940 {lab=sn}
N 770 1940 770 2000 {lab=sn}
N 770 2000 770 2060 {lab=sn}
N 770 2060 770 2120 {lab=sn}
N 770 2120 770 2180 {lab=sn}
N 770 2180 770 2240 {lab=sn}
N 770 2240 770 2300 {lab=sn}
N 770 2300 770 2360 {lab=sn}
N 770 2360 770 2420 {lab=sn}
N 770 2420 770 2480 {lab=sn}
N 770 2480 770 2540 {lab=sn}
N 770 2540 770 2600 {lab=sn}
N 770 2600 770 2660 {lab=sn}
N 830 1640 830 1700 {lab=outp}
N 830 1700 830 1760 {lab=outp}
N 830 1760 830 1820 {lab=outp}
N 830 1820 830 1880 {lab=outp}
N 830 1880 830 1940 {lab=outp}
N 830 1940 830 2000 {lab=outp}
N 830 2000 830 2060 {lab=outp}
N 830 2060 830 2120 {lab=outp}
N 830 2120 830 2180 {lab=outp}
N 830 2180 830 2240 {lab=outp}
N 830 2240 830 2300 {lab=outp}
N 830 2300 830 2360 {lab=outp}
N 830 2360 830 2420 {lab=outp}
N 830 2420 830 2480 {lab=outp}
N 830 2480 830 2540 {lab=outp}
N 830 2540 830 2600 {lab=outp}
N 830 2600 830 2660 {lab=outp}
C {ipin.sym} -300 0 0 0 {name=p121 lab=vinp}
C {ipin.sym} -300 30 0 0 {name=p122 lab=vinn}
C {ipin.sym} -300 60 0 0 {name=p123 lab=vrefp}
C {ipin.sym} -300 90 0 0 {name=p124 lab=vrefn}
C {ipin.sym} -300 120 0 0 {name=p125 lab=vcm}
C {ipin.sym} -300 150 0 0 {name=p126 lab=vcmota}
C {iopin.sym} -300 180 0 0 {name=p127 lab=sp}
C {iopin.sym} -300 210 0 0 {name=p128 lab=sn}
C {iopin.sym} -300 240 0 0 {name=p129 lab=outp}
C {iopin.sym} -300 270 0 0 {name=p130 lab=outn}
C {ipin.sym} -300 300 0 0 {name=p131 lab=p1}
C {ipin.sym} -300 330 0 0 {name=p132 lab=p2}
C {ipin.sym} -300 360 0 0 {name=p133 lab=sin}
C {ipin.sym} -300 390 0 0 {name=p134 lab=sinb}
C {ipin.sym} -300 420 0 0 {name=p135 lab=scm}
C {ipin.sym} -300 450 0 0 {name=p136 lab=scmb}
C {ipin.sym} -300 480 0 0 {name=p137 lab=dp}
C {ipin.sym} -300 510 0 0 {name=p138 lab=dpb}
C {ipin.sym} -300 540 0 0 {name=p139 lab=dn}
C {ipin.sym} -300 570 0 0 {name=p140 lab=dnb}
C {ipin.sym} -300 600 0 0 {name=p141 lab=rst}
C {iopin.sym} -300 630 0 0 {name=p142 lab=vdd}
C {iopin.sym} -300 660 0 0 {name=p143 lab=vss}
C {lab_wire.sym} 370 80 0 0 {name=l75 lab=lp}
C {lab_wire.sym} 430 500 0 0 {name=l76 lab=rp}
C {lab_wire.sym} 370 1640 0 0 {name=l77 lab=ln}
C {lab_wire.sym} 430 2060 0 0 {name=l78 lab=rn}
