v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sin}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vinp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input tg, ron under 2 kohm at ss -40c} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MINPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=lp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=sinb}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=vinp}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MTMPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=lp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=scm}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {test tg, same as input for equal injection} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MTMPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=lp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=scmb}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRPPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=lp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vrefp}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {reference tg, as input} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRPPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=lp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=dpb}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vrefp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRNPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=lp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vrefn}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MRNPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=lp}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=dnb}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=vrefn}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MSAP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=rp}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vcmota}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {right plate to vcmota, 0.9 v drive} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MSBP l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=rp}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=sp}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {right plate to summing node} 820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=vcmota}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {reset, static only} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MZOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {output short, keeps rst off the vcm line} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MZOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MINNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=ln}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=sin}
C {lab_pin.sym} 800 430 0 1 {name=l59 lab=vinn}
C {lab_pin.sym} 800 400 0 1 {name=l60 lab=vss}
T {input tg, ron under 2 kohm at ss -40c} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MINNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l61 lab=ln}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=sinb}
C {lab_pin.sym} 1060 370 0 1 {name=l63 lab=vinn}
C {lab_pin.sym} 1060 400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MTMNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=ln}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=scm}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=vcm}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
T {test tg, same as input for equal injection} 1340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MTMNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=ln}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=scmb}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MRPNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l73 lab=ln}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=dp}
C {lab_pin.sym} 280 630 0 1 {name=l75 lab=vrefn}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=vss}
T {reference tg, as input} 300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MRPNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=ln}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=dpb}
C {lab_pin.sym} 540 570 0 1 {name=l79 lab=vrefn}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MRNNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=ln}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 800 630 0 1 {name=l83 lab=vrefp}
C {lab_pin.sym} 800 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MRNNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l85 lab=ln}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 1060 570 0 1 {name=l87 lab=vrefp}
C {lab_pin.sym} 1060 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MSAN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l89 lab=rn}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=p1}
C {lab_pin.sym} 1320 630 0 1 {name=l91 lab=vcmota}
C {lab_pin.sym} 1320 600 0 1 {name=l92 lab=vss}
T {right plate to vcmota, 0.9 v drive} 1340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSBN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=rn}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=sn}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=vss}
T {right plate to summing node} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l97 lab=sn}
C {lab_pin.sym} 240 800 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 280 830 0 1 {name=l99 lab=vcmota}
C {lab_pin.sym} 280 800 0 1 {name=l100 lab=vss}
T {reset, static only} 300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MZONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 540 830 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=vss}
T {output short, keeps rst off the vcm line} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MZONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 760 800 0 0 {name=l106 lab=rstb}
C {lab_pin.sym} 800 770 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 800 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MRSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l113 lab=rstb}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=vdd}
T {local reset inverter, static, at the reset switch sizes} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l117 lab=rstb}
C {lab_pin.sym} 240 1000 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 280 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l120 lab=vss}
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
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CSP1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=lcspt1 lab=rp}
C {lab_pin.sym} 0 1330 0 1 {name=lcspb1 lab=lp}
C {sg13g2_pr/cap_cmim.sym} 80 1300 0 0 {name=CSP2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1270 0 1 {name=lcspt2 lab=rp}
C {lab_pin.sym} 80 1330 0 1 {name=lcspb2 lab=lp}
C {sg13g2_pr/cap_cmim.sym} 160 1300 0 0 {name=CSP3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1270 0 1 {name=lcspt3 lab=rp}
C {lab_pin.sym} 160 1330 0 1 {name=lcspb3 lab=lp}
C {sg13g2_pr/cap_cmim.sym} 240 1300 0 0 {name=CSP4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=lcspt4 lab=rp}
C {lab_pin.sym} 240 1330 0 1 {name=lcspb4 lab=lp}
C {sg13g2_pr/cap_cmim.sym} 320 1300 0 0 {name=CSP5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=lcspt5 lab=rp}
C {lab_pin.sym} 320 1330 0 1 {name=lcspb5 lab=lp}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=CSP6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=lcspt6 lab=rp}
C {lab_pin.sym} 400 1330 0 1 {name=lcspb6 lab=lp}
T {cs1 1.5 pf as 6 units of 250 ff (12.86 um side), kt/c at 125 c} 0 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CIP1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=lcipt1 lab=sp}
C {lab_pin.sym} 0 1630 0 1 {name=lcipb1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 80 1600 0 0 {name=CIP2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1570 0 1 {name=lcipt2 lab=sp}
C {lab_pin.sym} 80 1630 0 1 {name=lcipb2 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 160 1600 0 0 {name=CIP3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1570 0 1 {name=lcipt3 lab=sp}
C {lab_pin.sym} 160 1630 0 1 {name=lcipb3 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 1600 0 0 {name=CIP4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1570 0 1 {name=lcipt4 lab=sp}
C {lab_pin.sym} 240 1630 0 1 {name=lcipb4 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 320 1600 0 0 {name=CIP5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=lcipt5 lab=sp}
C {lab_pin.sym} 320 1630 0 1 {name=lcipb5 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CIP6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=lcipt6 lab=sp}
C {lab_pin.sym} 400 1630 0 1 {name=lcipb6 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 1720 0 0 {name=CIP7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1690 0 1 {name=lcipt7 lab=sp}
C {lab_pin.sym} 0 1750 0 1 {name=lcipb7 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 80 1720 0 0 {name=CIP8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1690 0 1 {name=lcipt8 lab=sp}
C {lab_pin.sym} 80 1750 0 1 {name=lcipb8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 160 1720 0 0 {name=CIP9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1690 0 1 {name=lcipt9 lab=sp}
C {lab_pin.sym} 160 1750 0 1 {name=lcipb9 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 1720 0 0 {name=CIP10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1690 0 1 {name=lcipt10 lab=sp}
C {lab_pin.sym} 240 1750 0 1 {name=lcipb10 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 320 1720 0 0 {name=CIP11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1690 0 1 {name=lcipt11 lab=sp}
C {lab_pin.sym} 320 1750 0 1 {name=lcipb11 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 1720 0 0 {name=CIP12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1690 0 1 {name=lcipt12 lab=sp}
C {lab_pin.sym} 400 1750 0 1 {name=lcipb12 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CIP13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 1 {name=lcipt13 lab=sp}
C {lab_pin.sym} 0 1870 0 1 {name=lcipb13 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 80 1840 0 0 {name=CIP14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 80 1810 0 1 {name=lcipt14 lab=sp}
C {lab_pin.sym} 80 1870 0 1 {name=lcipb14 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 160 1840 0 0 {name=CIP15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1810 0 1 {name=lcipt15 lab=sp}
C {lab_pin.sym} 160 1870 0 1 {name=lcipb15 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 1840 0 0 {name=CIP16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1810 0 1 {name=lcipt16 lab=sp}
C {lab_pin.sym} 240 1870 0 1 {name=lcipb16 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 320 1840 0 0 {name=CIP17 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1810 0 1 {name=lcipt17 lab=sp}
C {lab_pin.sym} 320 1870 0 1 {name=lcipb17 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 1840 0 0 {name=CIP18 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1810 0 1 {name=lcipt18 lab=sp}
C {lab_pin.sym} 400 1870 0 1 {name=lcipb18 lab=outn}
T {ci1 4.5 pf as 18 units, a1 = 1/3} 0 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CSN1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=lcsnt1 lab=rn}
C {lab_pin.sym} 600 1330 0 1 {name=lcsnb1 lab=ln}
C {sg13g2_pr/cap_cmim.sym} 680 1300 0 0 {name=CSN2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=lcsnt2 lab=rn}
C {lab_pin.sym} 680 1330 0 1 {name=lcsnb2 lab=ln}
C {sg13g2_pr/cap_cmim.sym} 760 1300 0 0 {name=CSN3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1270 0 1 {name=lcsnt3 lab=rn}
C {lab_pin.sym} 760 1330 0 1 {name=lcsnb3 lab=ln}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=CSN4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=lcsnt4 lab=rn}
C {lab_pin.sym} 840 1330 0 1 {name=lcsnb4 lab=ln}
C {sg13g2_pr/cap_cmim.sym} 920 1300 0 0 {name=CSN5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=lcsnt5 lab=rn}
C {lab_pin.sym} 920 1330 0 1 {name=lcsnb5 lab=ln}
C {sg13g2_pr/cap_cmim.sym} 1000 1300 0 0 {name=CSN6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=lcsnt6 lab=rn}
C {lab_pin.sym} 1000 1330 0 1 {name=lcsnb6 lab=ln}
T {cs1 1.5 pf as 6 units of 250 ff (12.86 um side)} 600 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CIN1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=lcint1 lab=sn}
C {lab_pin.sym} 600 1630 0 1 {name=lcinb1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1600 0 0 {name=CIN2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=lcint2 lab=sn}
C {lab_pin.sym} 680 1630 0 1 {name=lcinb2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 760 1600 0 0 {name=CIN3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1570 0 1 {name=lcint3 lab=sn}
C {lab_pin.sym} 760 1630 0 1 {name=lcinb3 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CIN4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=lcint4 lab=sn}
C {lab_pin.sym} 840 1630 0 1 {name=lcinb4 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 920 1600 0 0 {name=CIN5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=lcint5 lab=sn}
C {lab_pin.sym} 920 1630 0 1 {name=lcinb5 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CIN6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=lcint6 lab=sn}
C {lab_pin.sym} 1000 1630 0 1 {name=lcinb6 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 1720 0 0 {name=CIN7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1690 0 1 {name=lcint7 lab=sn}
C {lab_pin.sym} 600 1750 0 1 {name=lcinb7 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1720 0 0 {name=CIN8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1690 0 1 {name=lcint8 lab=sn}
C {lab_pin.sym} 680 1750 0 1 {name=lcinb8 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 760 1720 0 0 {name=CIN9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1690 0 1 {name=lcint9 lab=sn}
C {lab_pin.sym} 760 1750 0 1 {name=lcinb9 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 1720 0 0 {name=CIN10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1690 0 1 {name=lcint10 lab=sn}
C {lab_pin.sym} 840 1750 0 1 {name=lcinb10 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 920 1720 0 0 {name=CIN11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1690 0 1 {name=lcint11 lab=sn}
C {lab_pin.sym} 920 1750 0 1 {name=lcinb11 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 1720 0 0 {name=CIN12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1690 0 1 {name=lcint12 lab=sn}
C {lab_pin.sym} 1000 1750 0 1 {name=lcinb12 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 1840 0 0 {name=CIN13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1810 0 1 {name=lcint13 lab=sn}
C {lab_pin.sym} 600 1870 0 1 {name=lcinb13 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 680 1840 0 0 {name=CIN14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 680 1810 0 1 {name=lcint14 lab=sn}
C {lab_pin.sym} 680 1870 0 1 {name=lcinb14 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 760 1840 0 0 {name=CIN15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1810 0 1 {name=lcint15 lab=sn}
C {lab_pin.sym} 760 1870 0 1 {name=lcinb15 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 1840 0 0 {name=CIN16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1810 0 1 {name=lcint16 lab=sn}
C {lab_pin.sym} 840 1870 0 1 {name=lcinb16 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 920 1840 0 0 {name=CIN17 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 920 1810 0 1 {name=lcint17 lab=sn}
C {lab_pin.sym} 920 1870 0 1 {name=lcinb17 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 1840 0 0 {name=CIN18 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1810 0 1 {name=lcint18 lab=sn}
C {lab_pin.sym} 1000 1870 0 1 {name=lcinb18 lab=outp}
T {ci1 4.5 pf as 18 units, a1 = 1/3} 600 1520 0 0 0.2 0.2 {}
