v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSAPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=v1p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {samples v1, tau 1 ns on 0.3 pf} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSAPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=lp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p1db}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=v1p}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSBPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=lp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=p2d}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MSBPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=lp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=p2db}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRCPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=lrp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=p1d}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRCPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=lrp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=p1db}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRPPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=lrp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dp}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vrefp}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MRPPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=lrp}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=dpb}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=vrefp}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MRNPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=lrp}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vrefn}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MRNPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=lrp}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=dnb}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vrefn}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MSAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=rp}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=vcmota}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {right plates to vcmota} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MSBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=rp}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {right plates to summing node} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vcmota}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {reset, static only} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MZOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=out2n}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=out2p}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {output short, keeps rst off the vcm line} 300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MZOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l57 lab=out2n}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 540 370 0 1 {name=l59 lab=out2p}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CSP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l61 lab=rp}
C {lab_pin.sym} 780 430 0 1 {name=l62 lab=lp}
T {cs2 0.3 pf, a2 = 1/4} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CRP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l63 lab=rp}
C {lab_pin.sym} 1040 430 0 1 {name=l64 lab=lrp}
T {cr2 0.2 pf, b a2 = 1/6} 1080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CIP model=cap_cmim w=28.25u l=28.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 1300 430 0 1 {name=l66 lab=out2n}
T {ci2 1.2 pf} 1340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSANN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=ln}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=p1d}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=v1n}
C {lab_pin.sym} 20 600 0 1 {name=l70 lab=vss}
T {samples v1, tau 1 ns on 0.3 pf} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MSANP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l71 lab=ln}
C {lab_pin.sym} 240 600 0 0 {name=l72 lab=p1db}
C {lab_pin.sym} 280 570 0 1 {name=l73 lab=v1n}
C {lab_pin.sym} 280 600 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSBNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l75 lab=ln}
C {lab_pin.sym} 500 600 0 0 {name=l76 lab=p2d}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 540 600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MSBNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l79 lab=ln}
C {lab_pin.sym} 760 600 0 0 {name=l80 lab=p2db}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 800 600 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MRCNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l83 lab=lrn}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=p1d}
C {lab_pin.sym} 1060 630 0 1 {name=l85 lab=vcm}
C {lab_pin.sym} 1060 600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MRCNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l87 lab=lrn}
C {lab_pin.sym} 1280 600 0 0 {name=l88 lab=p1db}
C {lab_pin.sym} 1320 570 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 1320 600 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRPNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l91 lab=lrn}
C {lab_pin.sym} -20 800 0 0 {name=l92 lab=dp}
C {lab_pin.sym} 20 830 0 1 {name=l93 lab=vrefn}
C {lab_pin.sym} 20 800 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MRPNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l95 lab=lrn}
C {lab_pin.sym} 240 800 0 0 {name=l96 lab=dpb}
C {lab_pin.sym} 280 770 0 1 {name=l97 lab=vrefn}
C {lab_pin.sym} 280 800 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MRNNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l99 lab=lrn}
C {lab_pin.sym} 500 800 0 0 {name=l100 lab=dn}
C {lab_pin.sym} 540 830 0 1 {name=l101 lab=vrefp}
C {lab_pin.sym} 540 800 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MRNNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l103 lab=lrn}
C {lab_pin.sym} 760 800 0 0 {name=l104 lab=dnb}
C {lab_pin.sym} 800 770 0 1 {name=l105 lab=vrefp}
C {lab_pin.sym} 800 800 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MSAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l107 lab=rn}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=p1}
C {lab_pin.sym} 1060 830 0 1 {name=l109 lab=vcmota}
C {lab_pin.sym} 1060 800 0 1 {name=l110 lab=vss}
T {right plates to vcmota} 1080 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MSBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l111 lab=rn}
C {lab_pin.sym} 1280 800 0 0 {name=l112 lab=p2}
C {lab_pin.sym} 1320 830 0 1 {name=l113 lab=sn}
C {lab_pin.sym} 1320 800 0 1 {name=l114 lab=vss}
T {right plates to summing node} 1340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=sn}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=rst}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=vcmota}
C {lab_pin.sym} 20 1000 0 1 {name=l118 lab=vss}
T {reset, static only} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MZONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l119 lab=out2p}
C {lab_pin.sym} 240 1000 0 0 {name=l120 lab=rst}
C {lab_pin.sym} 280 1030 0 1 {name=l121 lab=out2n}
C {lab_pin.sym} 280 1000 0 1 {name=l122 lab=vss}
T {output short, keeps rst off the vcm line} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MZONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l123 lab=out2p}
C {lab_pin.sym} 500 1000 0 0 {name=l124 lab=rstb}
C {lab_pin.sym} 540 970 0 1 {name=l125 lab=out2n}
C {lab_pin.sym} 540 1000 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CSN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l127 lab=rn}
C {lab_pin.sym} 780 1030 0 1 {name=l128 lab=ln}
T {cs2 0.3 pf, a2 = 1/4} 820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CRN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l129 lab=rn}
C {lab_pin.sym} 1040 1030 0 1 {name=l130 lab=lrn}
T {cr2 0.2 pf, b a2 = 1/6} 1080 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CIN model=cap_cmim w=28.25u l=28.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l131 lab=sn}
C {lab_pin.sym} 1300 1030 0 1 {name=l132 lab=out2p}
T {ci2 1.2 pf} 1340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MRSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l133 lab=rstb}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 20 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vdd}
T {local reset inverter} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l137 lab=rstb}
C {lab_pin.sym} 240 1200 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 280 1230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l140 lab=vss}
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
