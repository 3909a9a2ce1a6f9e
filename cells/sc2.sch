v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive side} 20 -120 0 0 0.3 0.3 {}
T {samples v1, tau 1 ns on 0.3 pf} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 3 0 {name=MSAPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -20 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 3 0 {name=l2 lab=p1db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 1 0 {name=MSAPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 80 1 0 {name=l3 lab=p1d}
C {lab_pin.sym} 100 120 3 0 {name=l4 lab=vss}
N 70 -20 70 50 {lab=v1p}
N 70 50 70 120 {lab=v1p}
N 70 50 20 50 {lab=v1p}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=v1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 3 0 {name=MSBPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 180 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 220 3 0 {name=l7 lab=p2db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 1 0 {name=MSBPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 280 1 0 {name=l8 lab=p2d}
C {lab_pin.sym} 100 320 3 0 {name=l9 lab=vss}
N 70 180 70 250 {lab=vcm}
N 70 250 70 320 {lab=vcm}
N 70 250 20 250 {lab=vcm}
C {lab_pin.sym} 20 250 0 0 {name=l10 lab=vcm}
N 130 -20 130 60 {lab=lp}
N 130 60 130 120 {lab=lp}
N 130 120 130 180 {lab=lp}
N 130 180 130 320 {lab=lp}
N 130 60 370 60 {lab=lp}
T {reference tgs, as the sampling tg} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 3 0 {name=MRCPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 380 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 100 420 3 0 {name=l12 lab=p1db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 1 0 {name=MRCPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 480 1 0 {name=l13 lab=p1d}
C {lab_pin.sym} 100 520 3 0 {name=l14 lab=vss}
N 70 380 70 450 {lab=vcm}
N 70 450 70 520 {lab=vcm}
N 70 450 20 450 {lab=vcm}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 3 0 {name=MRPPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 580 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 100 620 3 0 {name=l17 lab=dpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 1 0 {name=MRPPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 680 1 0 {name=l18 lab=dp}
C {lab_pin.sym} 100 720 3 0 {name=l19 lab=vss}
N 70 580 70 650 {lab=vrefp}
N 70 650 70 720 {lab=vrefp}
N 70 650 20 650 {lab=vrefp}
C {lab_pin.sym} 20 650 0 0 {name=l20 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 3 0 {name=MRNPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 780 1 0 {name=l21 lab=vdd}
C {lab_pin.sym} 100 820 3 0 {name=l22 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 1 0 {name=MRNPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 880 1 0 {name=l23 lab=dn}
C {lab_pin.sym} 100 920 3 0 {name=l24 lab=vss}
N 70 780 70 850 {lab=vrefn}
N 70 850 70 920 {lab=vrefn}
N 70 850 20 850 {lab=vrefn}
C {lab_pin.sym} 20 850 0 0 {name=l25 lab=vrefn}
N 130 380 130 520 {lab=lrp}
N 130 520 130 580 {lab=lrp}
N 130 580 130 650 {lab=lrp}
N 130 650 130 720 {lab=lrp}
N 130 720 130 780 {lab=lrp}
N 130 780 130 920 {lab=lrp}
N 130 650 370 650 {lab=lrp}
T {cs2 3 x 100 ff, a2 = 1/4} 380 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 60 1 0 {name=CSP1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 100 1 0 {name=CSP2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 140 1 0 {name=CSP3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 370 60 370 100 {lab=lp}
N 370 100 370 140 {lab=lp}
N 430 60 430 100 {lab=rp}
N 430 100 430 140 {lab=rp}
T {cr2 2 x 100 ff, b a2 = 1/6} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 630 1 0 {name=CRP1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 670 1 0 {name=CRP2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 370 630 370 650 {lab=lrp}
N 370 650 370 670 {lab=lrp}
N 430 630 430 670 {lab=rp}
N 430 140 430 300 {lab=rp}
N 430 300 430 440 {lab=rp}
N 430 440 430 630 {lab=rp}
T {right plates to summing node} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 3 0 {name=MSBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 300 1 0 {name=l26 lab=vss}
C {lab_pin.sym} 560 340 3 0 {name=l27 lab=p2}
N 430 300 530 300 {lab=rp}
T {right plates to vcmota} 500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 460 3 0 {name=MSAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 440 1 0 {name=l28 lab=vss}
C {lab_pin.sym} 560 480 3 0 {name=l29 lab=p1}
N 430 440 530 440 {lab=rp}
C {lab_pin.sym} 590 440 0 1 {name=l30 lab=vcmota}
N 590 300 650 300 {lab=sp}
N 650 300 770 300 {lab=sp}
N 650 300 650 540 {lab=sp}
T {reset, static only} 620 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 560 3 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 540 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 680 580 3 0 {name=l32 lab=rst}
C {lab_pin.sym} 710 540 0 1 {name=l33 lab=vcmota}
T {ci2 12 x 100 ff} 850 40 0 0 0.2 0.2 {}
T {units 8.12 um square, 100 ff} 850 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 60 3 0 {name=CIP1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 100 3 0 {name=CIP2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 140 3 0 {name=CIP3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 180 3 0 {name=CIP4 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 220 3 0 {name=CIP5 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 260 3 0 {name=CIP6 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 300 3 0 {name=CIP7 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 340 3 0 {name=CIP8 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 380 3 0 {name=CIP9 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 420 3 0 {name=CIP10 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 460 3 0 {name=CIP11 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 500 3 0 {name=CIP12 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 770 60 770 100 {lab=sp}
N 770 100 770 140 {lab=sp}
N 770 140 770 180 {lab=sp}
N 770 180 770 220 {lab=sp}
N 770 220 770 260 {lab=sp}
N 770 260 770 300 {lab=sp}
N 770 300 770 340 {lab=sp}
N 770 340 770 380 {lab=sp}
N 770 380 770 420 {lab=sp}
N 770 420 770 460 {lab=sp}
N 770 460 770 500 {lab=sp}
N 770 60 770 0 {lab=sp}
C {lab_pin.sym} 770 0 0 1 {name=l34 lab=sp}
N 830 60 830 100 {lab=out2n}
N 830 100 830 140 {lab=out2n}
N 830 140 830 180 {lab=out2n}
N 830 180 830 220 {lab=out2n}
N 830 220 830 260 {lab=out2n}
N 830 260 830 300 {lab=out2n}
N 830 300 830 340 {lab=out2n}
N 830 340 830 380 {lab=out2n}
N 830 380 830 420 {lab=out2n}
N 830 420 830 460 {lab=out2n}
N 830 460 830 500 {lab=out2n}
N 830 500 830 700 {lab=out2n}
N 830 700 950 700 {lab=out2n}
N 950 700 1050 700 {lab=out2n}
N 1050 700 1150 700 {lab=out2n}
N 1150 700 1250 700 {lab=out2n}
N 1250 700 1350 700 {lab=out2n}
C {lab_pin.sym} 1350 700 0 1 {name=l35 lab=out2n}
T {local reset inverter, 1/2 um: a 0.3 um nmos draws its contacts too close} 940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MRSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1120 200 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l39 lab=vss}
N 1120 230 1120 250 {lab=rstb}
N 1120 250 1120 270 {lab=rstb}
N 1120 250 1180 250 {lab=rstb}
C {lab_pin.sym} 1180 250 0 1 {name=l40 lab=rstb}
N 1080 200 1080 250 {lab=rst}
N 1080 250 1080 300 {lab=rst}
N 1080 250 1020 250 {lab=rst}
C {lab_pin.sym} 1020 250 0 0 {name=l41 lab=rst}
T {output short, keeps rst off the vcm line} 900 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 800 0 0 {name=MZOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 910 800 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 950 800 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 800 2 1 {name=MZOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 800 0 0 {name=l44 lab=rstb}
C {lab_pin.sym} 1050 800 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 800 2 1 {name=MZONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 800 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 1150 800 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 800 0 0 {name=MZONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 800 0 0 {name=l48 lab=rstb}
C {lab_pin.sym} 1250 800 0 1 {name=l49 lab=vdd}
N 950 700 950 770 {lab=out2n}
N 1050 700 1050 770 {lab=out2n}
N 1150 700 1150 770 {lab=out2n}
N 1250 700 1250 770 {lab=out2n}
N 950 830 950 900 {lab=out2p}
N 1050 830 1050 900 {lab=out2p}
N 1150 830 1150 900 {lab=out2p}
N 1250 830 1250 900 {lab=out2p}
N 830 900 950 900 {lab=out2p}
N 950 900 1050 900 {lab=out2p}
N 1050 900 1150 900 {lab=out2p}
N 1150 900 1250 900 {lab=out2p}
N 1250 900 1350 900 {lab=out2p}
C {lab_pin.sym} 1350 900 0 1 {name=l50 lab=out2p}
N 830 900 830 1160 {lab=out2p}
T {negative side} 20 980 0 0 0.3 0.3 {}
T {samples v1, tau 1 ns on 0.3 pf} 150 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1100 3 0 {name=MSANP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1080 1 0 {name=l51 lab=vdd}
C {lab_pin.sym} 100 1120 3 0 {name=l52 lab=p1db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 1 0 {name=MSANN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1180 1 0 {name=l53 lab=p1d}
C {lab_pin.sym} 100 1220 3 0 {name=l54 lab=vss}
N 70 1080 70 1150 {lab=v1n}
N 70 1150 70 1220 {lab=v1n}
N 70 1150 20 1150 {lab=v1n}
C {lab_pin.sym} 20 1150 0 0 {name=l55 lab=v1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 3 0 {name=MSBNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1280 1 0 {name=l56 lab=vdd}
C {lab_pin.sym} 100 1320 3 0 {name=l57 lab=p2db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 1 0 {name=MSBNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1380 1 0 {name=l58 lab=p2d}
C {lab_pin.sym} 100 1420 3 0 {name=l59 lab=vss}
N 70 1280 70 1350 {lab=vcm}
N 70 1350 70 1420 {lab=vcm}
N 70 1350 20 1350 {lab=vcm}
C {lab_pin.sym} 20 1350 0 0 {name=l60 lab=vcm}
N 130 1080 130 1160 {lab=ln}
N 130 1160 130 1220 {lab=ln}
N 130 1220 130 1280 {lab=ln}
N 130 1280 130 1420 {lab=ln}
N 130 1160 370 1160 {lab=ln}
T {reference tgs, as the sampling tg} 150 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 3 0 {name=MRCNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1480 1 0 {name=l61 lab=vdd}
C {lab_pin.sym} 100 1520 3 0 {name=l62 lab=p1db}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 1 0 {name=MRCNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1580 1 0 {name=l63 lab=p1d}
C {lab_pin.sym} 100 1620 3 0 {name=l64 lab=vss}
N 70 1480 70 1550 {lab=vcm}
N 70 1550 70 1620 {lab=vcm}
N 70 1550 20 1550 {lab=vcm}
C {lab_pin.sym} 20 1550 0 0 {name=l65 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 3 0 {name=MRPNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1680 1 0 {name=l66 lab=vdd}
C {lab_pin.sym} 100 1720 3 0 {name=l67 lab=dpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 1 0 {name=MRPNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1780 1 0 {name=l68 lab=dp}
C {lab_pin.sym} 100 1820 3 0 {name=l69 lab=vss}
N 70 1680 70 1750 {lab=vrefn}
N 70 1750 70 1820 {lab=vrefn}
N 70 1750 20 1750 {lab=vrefn}
C {lab_pin.sym} 20 1750 0 0 {name=l70 lab=vrefn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 3 0 {name=MRNNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1880 1 0 {name=l71 lab=vdd}
C {lab_pin.sym} 100 1920 3 0 {name=l72 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 1 0 {name=MRNNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1980 1 0 {name=l73 lab=dn}
C {lab_pin.sym} 100 2020 3 0 {name=l74 lab=vss}
N 70 1880 70 1950 {lab=vrefp}
N 70 1950 70 2020 {lab=vrefp}
N 70 1950 20 1950 {lab=vrefp}
C {lab_pin.sym} 20 1950 0 0 {name=l75 lab=vrefp}
N 130 1480 130 1620 {lab=lrn}
N 130 1620 130 1680 {lab=lrn}
N 130 1680 130 1750 {lab=lrn}
N 130 1750 130 1820 {lab=lrn}
N 130 1820 130 1880 {lab=lrn}
N 130 1880 130 2020 {lab=lrn}
N 130 1750 370 1750 {lab=lrn}
T {cs2 3 x 100 ff, a2 = 1/4} 380 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1160 1 0 {name=CSN1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1200 1 0 {name=CSN2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1240 1 0 {name=CSN3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 370 1160 370 1200 {lab=ln}
N 370 1200 370 1240 {lab=ln}
N 430 1160 430 1200 {lab=rn}
N 430 1200 430 1240 {lab=rn}
T {cr2 2 x 100 ff, b a2 = 1/6} 380 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1730 1 0 {name=CRN1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1770 1 0 {name=CRN2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 370 1730 370 1750 {lab=lrn}
N 370 1750 370 1770 {lab=lrn}
N 430 1730 430 1770 {lab=rn}
N 430 1240 430 1400 {lab=rn}
N 430 1400 430 1540 {lab=rn}
N 430 1540 430 1730 {lab=rn}
T {right plates to summing node} 500 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1420 3 0 {name=MSBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1400 1 0 {name=l76 lab=vss}
C {lab_pin.sym} 560 1440 3 0 {name=l77 lab=p2}
N 430 1400 530 1400 {lab=rn}
T {right plates to vcmota} 500 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1560 3 0 {name=MSAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1540 1 0 {name=l78 lab=vss}
C {lab_pin.sym} 560 1580 3 0 {name=l79 lab=p1}
N 430 1540 530 1540 {lab=rn}
C {lab_pin.sym} 590 1540 0 1 {name=l80 lab=vcmota}
N 590 1400 650 1400 {lab=sn}
N 650 1400 770 1400 {lab=sn}
N 650 1400 650 1640 {lab=sn}
T {reset, static only} 620 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1660 3 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1640 1 0 {name=l81 lab=vss}
C {lab_pin.sym} 680 1680 3 0 {name=l82 lab=rst}
C {lab_pin.sym} 710 1640 0 1 {name=l83 lab=vcmota}
T {ci2 12 x 100 ff} 850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1160 3 0 {name=CIN1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1200 3 0 {name=CIN2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1240 3 0 {name=CIN3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1280 3 0 {name=CIN4 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1320 3 0 {name=CIN5 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1360 3 0 {name=CIN6 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1400 3 0 {name=CIN7 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1440 3 0 {name=CIN8 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1480 3 0 {name=CIN9 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1520 3 0 {name=CIN10 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1560 3 0 {name=CIN11 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1600 3 0 {name=CIN12 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 770 1160 770 1200 {lab=sn}
N 770 1200 770 1240 {lab=sn}
N 770 1240 770 1280 {lab=sn}
N 770 1280 770 1320 {lab=sn}
N 770 1320 770 1360 {lab=sn}
N 770 1360 770 1400 {lab=sn}
N 770 1400 770 1440 {lab=sn}
N 770 1440 770 1480 {lab=sn}
N 770 1480 770 1520 {lab=sn}
N 770 1520 770 1560 {lab=sn}
N 770 1560 770 1600 {lab=sn}
N 770 1160 770 1100 {lab=sn}
C {lab_pin.sym} 770 1100 0 1 {name=l84 lab=sn}
N 830 1160 830 1200 {lab=out2p}
N 830 1200 830 1240 {lab=out2p}
N 830 1240 830 1280 {lab=out2p}
N 830 1280 830 1320 {lab=out2p}
N 830 1320 830 1360 {lab=out2p}
N 830 1360 830 1400 {lab=out2p}
N 830 1400 830 1440 {lab=out2p}
N 830 1440 830 1480 {lab=out2p}
N 830 1480 830 1520 {lab=out2p}
N 830 1520 830 1560 {lab=out2p}
N 830 1560 830 1600 {lab=out2p}
C {ipin.sym} -300 0 0 0 {name=p141 lab=v1p}
C {ipin.sym} -300 30 0 0 {name=p142 lab=v1n}
C {ipin.sym} -300 60 0 0 {name=p143 lab=vrefp}
C {ipin.sym} -300 90 0 0 {name=p144 lab=vrefn}
C {ipin.sym} -300 120 0 0 {name=p145 lab=vcm}
C {ipin.sym} -300 150 0 0 {name=p146 lab=vcmota}
C {iopin.sym} -300 180 0 0 {name=p147 lab=sp}
C {iopin.sym} -300 210 0 0 {name=p148 lab=sn}
C {iopin.sym} -300 240 0 0 {name=p149 lab=out2p}
C {iopin.sym} -300 270 0 0 {name=p150 lab=out2n}
C {ipin.sym} -300 300 0 0 {name=p151 lab=p1}
C {ipin.sym} -300 330 0 0 {name=p152 lab=p1d}
C {ipin.sym} -300 360 0 0 {name=p153 lab=p1db}
C {ipin.sym} -300 390 0 0 {name=p154 lab=p2}
C {ipin.sym} -300 420 0 0 {name=p155 lab=p2d}
C {ipin.sym} -300 450 0 0 {name=p156 lab=p2db}
C {ipin.sym} -300 480 0 0 {name=p157 lab=dp}
C {ipin.sym} -300 510 0 0 {name=p158 lab=dpb}
C {ipin.sym} -300 540 0 0 {name=p159 lab=dn}
C {ipin.sym} -300 570 0 0 {name=p160 lab=dnb}
C {ipin.sym} -300 600 0 0 {name=p161 lab=rst}
C {iopin.sym} -300 630 0 0 {name=p162 lab=vdd}
C {iopin.sym} -300 660 0 0 {name=p163 lab=vss}
C {lab_wire.sym} 370 60 0 0 {name=l85 lab=lp}
C {lab_wire.sym} 370 650 0 0 {name=l86 lab=lrp}
C {lab_wire.sym} 430 300 0 0 {name=l87 lab=rp}
C {lab_wire.sym} 370 1160 0 0 {name=l88 lab=ln}
C {lab_wire.sym} 370 1750 0 0 {name=l89 lab=lrn}
C {lab_wire.sym} 430 1400 0 0 {name=l90 lab=rn}
