v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -1600 0 0 {name=pclk lab=clk}
C {ipin.sym} 320 -1600 0 0 {name=prst lab=rst}
C {ipin.sym} 440 -1600 0 0 {name=ptest lab=test}
C {ipin.sym} 560 -1600 0 0 {name=py lab=y}
C {opin.sym} 680 -1600 0 0 {name=pp1 lab=p1}
C {opin.sym} 800 -1600 0 0 {name=pp1b lab=p1b}
C {opin.sym} 920 -1600 0 0 {name=pp1d lab=p1d}
C {opin.sym} 1040 -1600 0 0 {name=pp1db lab=p1db}
C {opin.sym} 1160 -1600 0 0 {name=pp2 lab=p2}
C {opin.sym} 1280 -1600 0 0 {name=pp2b lab=p2b}
C {opin.sym} 1400 -1600 0 0 {name=pp2d lab=p2d}
C {opin.sym} 1520 -1600 0 0 {name=pp2db lab=p2db}
C {opin.sym} 1640 -1600 0 0 {name=psin lab=sin}
C {opin.sym} 1760 -1600 0 0 {name=psinb lab=sinb}
C {opin.sym} 1880 -1600 0 0 {name=pscm lab=scm}
C {opin.sym} 2000 -1600 0 0 {name=pscmb lab=scmb}
C {opin.sym} 2120 -1600 0 0 {name=pdp lab=dp}
C {opin.sym} 2240 -1600 0 0 {name=pdpb lab=dpb}
C {opin.sym} 2360 -1600 0 0 {name=pdn lab=dn}
C {opin.sym} 2480 -1600 0 0 {name=pdnb lab=dnb}
C {opin.sym} 2600 -1600 0 0 {name=pstrobe lab=strobe}
C {iopin.sym} 2720 -1600 0 0 {name=pvdd lab=vdd}
C {iopin.sym} 2840 -1600 0 0 {name=pvss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1370 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 220 -1430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -1400 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 220 -1400 0 1 {name=l4 lab=vdd}
T {light load, fast edge} 270 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 220 -1170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 -1200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 -1200 0 1 {name=l8 lab=vss}
T {light load, fast edge} 270 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l9 lab=holdb_t}
C {lab_pin.sym} 220 -1030 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -1000 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 220 -1000 0 1 {name=l12 lab=vdd}
T {latch, light load} 270 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l13 lab=holdb_t}
C {lab_pin.sym} 220 -830 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 220 -800 0 1 {name=l16 lab=vdd}
T {latch, light load} 270 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l17 lab=holdb}
C {lab_pin.sym} 220 -630 0 1 {name=l18 lab=holdb_t}
C {lab_pin.sym} 180 -600 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 220 -600 0 1 {name=l20 lab=vdd}
T {latch, light load} 270 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l21 lab=holdb}
C {lab_pin.sym} 220 -370 0 1 {name=l22 lab=holdb_s}
C {lab_pin.sym} 180 -400 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=vss}
T {latch, light load} 270 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=holdb_s}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vss}
T {latch, light load} 270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l29 lab=holdb}
C {lab_pin.sym} 220 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l31 lab=rst}
C {lab_pin.sym} 220 0 0 1 {name=l32 lab=vss}
T {latch, light load} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 220 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l35 lab=holdb}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vdd}
T {latch, light load} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l37 lab=hold}
C {lab_pin.sym} 220 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=holdb}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=vss}
T {latch, light load} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l41 lab=maskb_t}
C {lab_pin.sym} 220 570 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l43 lab=mask}
C {lab_pin.sym} 220 600 0 1 {name=l44 lab=vdd}
T {latch, light load} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l45 lab=maskb_t}
C {lab_pin.sym} 220 770 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l47 lab=delayed1}
C {lab_pin.sym} 220 800 0 1 {name=l48 lab=vdd}
T {latch, light load} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l49 lab=maskb}
C {lab_pin.sym} 220 970 0 1 {name=l50 lab=maskb_t}
C {lab_pin.sym} 180 1000 0 0 {name=l51 lab=hold}
C {lab_pin.sym} 220 1000 0 1 {name=l52 lab=vdd}
T {latch, light load} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l53 lab=maskb}
C {lab_pin.sym} 220 1230 0 1 {name=l54 lab=maskb_s}
C {lab_pin.sym} 180 1200 0 0 {name=l55 lab=delayed1}
C {lab_pin.sym} 220 1200 0 1 {name=l56 lab=vss}
T {latch, light load} 270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1430 0 1 {name=l57 lab=maskb_s}
C {lab_pin.sym} 580 -1370 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 540 -1400 0 0 {name=l59 lab=mask}
C {lab_pin.sym} 580 -1400 0 1 {name=l60 lab=vss}
T {latch, light load} 630 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1230 0 1 {name=l61 lab=maskb}
C {lab_pin.sym} 580 -1170 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 540 -1200 0 0 {name=l63 lab=hold}
C {lab_pin.sym} 580 -1200 0 1 {name=l64 lab=vss}
T {latch, light load} 630 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1000 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -970 0 1 {name=l65 lab=mask}
C {lab_pin.sym} 580 -1030 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 540 -1000 0 0 {name=l67 lab=maskb}
C {lab_pin.sym} 580 -1000 0 1 {name=l68 lab=vdd}
T {latch, light load} 630 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 1 {name=l69 lab=mask}
C {lab_pin.sym} 580 -770 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 540 -800 0 0 {name=l71 lab=maskb}
C {lab_pin.sym} 580 -800 0 1 {name=l72 lab=vss}
T {latch, light load} 630 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 1 {name=l73 lab=request2_s}
C {lab_pin.sym} 580 -630 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 540 -600 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 580 -600 0 1 {name=l76 lab=vdd}
T {series pair, 3x for rise} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 1 {name=l77 lab=request2}
C {lab_pin.sym} 580 -430 0 1 {name=l78 lab=request2_s}
C {lab_pin.sym} 540 -400 0 0 {name=l79 lab=hold}
C {lab_pin.sym} 580 -400 0 1 {name=l80 lab=vdd}
T {series pair, 3x for rise} 630 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l81 lab=request2}
C {lab_pin.sym} 580 -170 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 540 -200 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 580 -200 0 1 {name=l84 lab=vss}
T {drives two gates} 630 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l85 lab=request2}
C {lab_pin.sym} 580 30 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 580 0 0 1 {name=l88 lab=vss}
T {drives two gates} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l89 lab=request1}
C {lab_pin.sym} 580 170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l91 lab=request2}
C {lab_pin.sym} 580 200 0 1 {name=l92 lab=vdd}
T {drives one nor} 630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l93 lab=request1}
C {lab_pin.sym} 580 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l95 lab=request2}
C {lab_pin.sym} 580 400 0 1 {name=l96 lab=vss}
T {drives one nor} 630 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l97 lab=nor1_s}
C {lab_pin.sym} 580 570 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l99 lab=request2}
C {lab_pin.sym} 580 600 0 1 {name=l100 lab=vdd}
T {series pair, 3x for rise} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l101 lab=nor1}
C {lab_pin.sym} 580 770 0 1 {name=l102 lab=nor1_s}
C {lab_pin.sym} 540 800 0 0 {name=l103 lab=delayed2}
C {lab_pin.sym} 580 800 0 1 {name=l104 lab=vdd}
T {series pair, 3x for rise} 630 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l105 lab=nor1}
C {lab_pin.sym} 580 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l107 lab=request2}
C {lab_pin.sym} 580 1000 0 1 {name=l108 lab=vss}
T {drives rc delay only} 630 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l109 lab=nor1}
C {lab_pin.sym} 580 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l111 lab=delayed2}
C {lab_pin.sym} 580 1200 0 1 {name=l112 lab=vss}
T {drives rc delay only} 630 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1400 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1370 0 1 {name=l113 lab=nor2_s}
C {lab_pin.sym} 940 -1430 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 900 -1400 0 0 {name=l115 lab=request1}
C {lab_pin.sym} 940 -1400 0 1 {name=l116 lab=vdd}
T {series pair, 3x for rise} 990 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1200 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1170 0 1 {name=l117 lab=nor2}
C {lab_pin.sym} 940 -1230 0 1 {name=l118 lab=nor2_s}
C {lab_pin.sym} 900 -1200 0 0 {name=l119 lab=delayed1}
C {lab_pin.sym} 940 -1200 0 1 {name=l120 lab=vdd}
T {series pair, 3x for rise} 990 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1000 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1030 0 1 {name=l121 lab=nor2}
C {lab_pin.sym} 940 -970 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 900 -1000 0 0 {name=l123 lab=request1}
C {lab_pin.sym} 940 -1000 0 1 {name=l124 lab=vss}
T {drives rc delay only} 990 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -800 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -830 0 1 {name=l125 lab=nor2}
C {lab_pin.sym} 940 -770 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 900 -800 0 0 {name=l127 lab=delayed1}
C {lab_pin.sym} 940 -800 0 1 {name=l128 lab=vss}
T {drives rc delay only} 990 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -600 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -630 0 1 {name=l129 lab=nor1}
C {lab_pin.sym} 920 -570 0 1 {name=l130 lab=gap1}
T {40 kohm with 100 ff, about 3 ns gap} 990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -400 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l131 lab=gap1}
C {lab_pin.sym} 920 -370 0 1 {name=l132 lab=vss}
T {mim, tracks pvt better than gates} 990 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l133 lab=phase1b}
C {lab_pin.sym} 940 -230 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 900 -200 0 0 {name=l135 lab=gap1}
C {lab_pin.sym} 940 -200 0 1 {name=l136 lab=vdd}
T {slow rc input, sized for edge rate} 990 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l137 lab=phase1b}
C {lab_pin.sym} 940 30 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l139 lab=gap1}
C {lab_pin.sym} 940 0 0 1 {name=l140 lab=vss}
T {slow rc input, sized for edge rate} 990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l141 lab=phase1}
C {lab_pin.sym} 940 170 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l143 lab=phase1b}
C {lab_pin.sym} 940 200 0 1 {name=l144 lab=vdd}
T {one driver and the rc} 990 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l145 lab=phase1}
C {lab_pin.sym} 940 430 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l147 lab=phase1b}
C {lab_pin.sym} 940 400 0 1 {name=l148 lab=vss}
T {one driver and the rc} 990 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 600 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 1 {name=l149 lab=p1}
C {lab_pin.sym} 940 570 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 900 600 0 0 {name=l151 lab=phase1b}
C {lab_pin.sym} 940 600 0 1 {name=l152 lab=vdd}
T {drives 150 ff in under 1 ns} 990 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l153 lab=p1}
C {lab_pin.sym} 940 830 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 900 800 0 0 {name=l155 lab=phase1b}
C {lab_pin.sym} 940 800 0 1 {name=l156 lab=vss}
T {drives 150 ff in under 1 ns} 990 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1000 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1030 0 1 {name=l157 lab=p1b}
C {lab_pin.sym} 940 970 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 900 1000 0 0 {name=l159 lab=phase1}
C {lab_pin.sym} 940 1000 0 1 {name=l160 lab=vdd}
T {drives 150 ff in under 1 ns} 990 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1200 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l161 lab=p1b}
C {lab_pin.sym} 940 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 900 1200 0 0 {name=l163 lab=phase1}
C {lab_pin.sym} 940 1200 0 1 {name=l164 lab=vss}
T {drives 150 ff in under 1 ns} 990 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -1400 0 0 {name=R2 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -1430 0 1 {name=l165 lab=phase1}
C {lab_pin.sym} 1280 -1370 0 1 {name=l166 lab=delay1}
T {19 kohm with 100 ff, about 2 ns delay} 1350 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -1200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -1230 0 1 {name=l167 lab=delay1}
C {lab_pin.sym} 1280 -1170 0 1 {name=l168 lab=vss}
T {mim, tracks pvt better than gates} 1350 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1000 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -970 0 1 {name=l169 lab=delayed1b}
C {lab_pin.sym} 1300 -1030 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1260 -1000 0 0 {name=l171 lab=delay1}
C {lab_pin.sym} 1300 -1000 0 1 {name=l172 lab=vdd}
T {slow rc input, sized for edge rate} 1350 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l173 lab=delayed1b}
C {lab_pin.sym} 1300 -770 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1260 -800 0 0 {name=l175 lab=delay1}
C {lab_pin.sym} 1300 -800 0 1 {name=l176 lab=vss}
T {slow rc input, sized for edge rate} 1350 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 1 {name=l177 lab=delayed1}
C {lab_pin.sym} 1300 -630 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1260 -600 0 0 {name=l179 lab=delayed1b}
C {lab_pin.sym} 1300 -600 0 1 {name=l180 lab=vdd}
T {fans out to four gates} 1350 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l181 lab=delayed1}
C {lab_pin.sym} 1300 -370 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1260 -400 0 0 {name=l183 lab=delayed1b}
C {lab_pin.sym} 1300 -400 0 1 {name=l184 lab=vss}
T {fans out to four gates} 1350 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l185 lab=p1d}
C {lab_pin.sym} 1300 -230 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1260 -200 0 0 {name=l187 lab=delayed1b}
C {lab_pin.sym} 1300 -200 0 1 {name=l188 lab=vdd}
T {drives 150 ff in under 1 ns} 1350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l189 lab=p1d}
C {lab_pin.sym} 1300 30 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l191 lab=delayed1b}
C {lab_pin.sym} 1300 0 0 1 {name=l192 lab=vss}
T {drives 150 ff in under 1 ns} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l193 lab=p1db}
C {lab_pin.sym} 1300 170 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l195 lab=delayed1}
C {lab_pin.sym} 1300 200 0 1 {name=l196 lab=vdd}
T {drives 150 ff in under 1 ns} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l197 lab=p1db}
C {lab_pin.sym} 1300 430 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1260 400 0 0 {name=l199 lab=delayed1}
C {lab_pin.sym} 1300 400 0 1 {name=l200 lab=vss}
T {drives 150 ff in under 1 ns} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=R3 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 1 {name=l201 lab=nor2}
C {lab_pin.sym} 1280 630 0 1 {name=l202 lab=gap2}
T {40 kohm with 100 ff, about 3 ns gap} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l203 lab=gap2}
C {lab_pin.sym} 1280 830 0 1 {name=l204 lab=vss}
T {mim, tracks pvt better than gates} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 1 {name=l205 lab=phase2b}
C {lab_pin.sym} 1300 970 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1260 1000 0 0 {name=l207 lab=gap2}
C {lab_pin.sym} 1300 1000 0 1 {name=l208 lab=vdd}
T {slow rc input, sized for edge rate} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l209 lab=phase2b}
C {lab_pin.sym} 1300 1230 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1260 1200 0 0 {name=l211 lab=gap2}
C {lab_pin.sym} 1300 1200 0 1 {name=l212 lab=vss}
T {slow rc input, sized for edge rate} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1400 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -1370 0 1 {name=l213 lab=phase2}
C {lab_pin.sym} 1660 -1430 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1620 -1400 0 0 {name=l215 lab=phase2b}
C {lab_pin.sym} 1660 -1400 0 1 {name=l216 lab=vdd}
T {one driver and the rc} 1710 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -1200 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -1230 0 1 {name=l217 lab=phase2}
C {lab_pin.sym} 1660 -1170 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1620 -1200 0 0 {name=l219 lab=phase2b}
C {lab_pin.sym} 1660 -1200 0 1 {name=l220 lab=vss}
T {one driver and the rc} 1710 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1000 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -970 0 1 {name=l221 lab=p2}
C {lab_pin.sym} 1660 -1030 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1620 -1000 0 0 {name=l223 lab=phase2b}
C {lab_pin.sym} 1660 -1000 0 1 {name=l224 lab=vdd}
T {drives 150 ff in under 1 ns} 1710 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -800 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -830 0 1 {name=l225 lab=p2}
C {lab_pin.sym} 1660 -770 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1620 -800 0 0 {name=l227 lab=phase2b}
C {lab_pin.sym} 1660 -800 0 1 {name=l228 lab=vss}
T {drives 150 ff in under 1 ns} 1710 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -600 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -570 0 1 {name=l229 lab=p2b}
C {lab_pin.sym} 1660 -630 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1620 -600 0 0 {name=l231 lab=phase2}
C {lab_pin.sym} 1660 -600 0 1 {name=l232 lab=vdd}
T {drives 150 ff in under 1 ns} 1710 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -400 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 1 {name=l233 lab=p2b}
C {lab_pin.sym} 1660 -370 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l235 lab=phase2}
C {lab_pin.sym} 1660 -400 0 1 {name=l236 lab=vss}
T {drives 150 ff in under 1 ns} 1710 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -200 0 0 {name=R4 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -230 0 1 {name=l237 lab=phase2}
C {lab_pin.sym} 1640 -170 0 1 {name=l238 lab=delay2}
T {19 kohm with 100 ff, about 2 ns delay} 1710 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 0 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l239 lab=delay2}
C {lab_pin.sym} 1640 30 0 1 {name=l240 lab=vss}
T {mim, tracks pvt better than gates} 1710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 200 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l241 lab=delayed2b}
C {lab_pin.sym} 1660 170 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l243 lab=delay2}
C {lab_pin.sym} 1660 200 0 1 {name=l244 lab=vdd}
T {slow rc input, sized for edge rate} 1710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 400 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 370 0 1 {name=l245 lab=delayed2b}
C {lab_pin.sym} 1660 430 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l247 lab=delay2}
C {lab_pin.sym} 1660 400 0 1 {name=l248 lab=vss}
T {slow rc input, sized for edge rate} 1710 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 600 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 630 0 1 {name=l249 lab=delayed2}
C {lab_pin.sym} 1660 570 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l251 lab=delayed2b}
C {lab_pin.sym} 1660 600 0 1 {name=l252 lab=vdd}
T {fans out to four gates} 1710 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 800 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 770 0 1 {name=l253 lab=delayed2}
C {lab_pin.sym} 1660 830 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l255 lab=delayed2b}
C {lab_pin.sym} 1660 800 0 1 {name=l256 lab=vss}
T {fans out to four gates} 1710 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1000 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1030 0 1 {name=l257 lab=p2d}
C {lab_pin.sym} 1660 970 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l259 lab=delayed2b}
C {lab_pin.sym} 1660 1000 0 1 {name=l260 lab=vdd}
T {drives 150 ff in under 1 ns} 1710 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1200 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 1 {name=l261 lab=p2d}
C {lab_pin.sym} 1660 1230 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l263 lab=delayed2b}
C {lab_pin.sym} 1660 1200 0 1 {name=l264 lab=vss}
T {drives 150 ff in under 1 ns} 1710 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1400 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1370 0 1 {name=l265 lab=p2db}
C {lab_pin.sym} 2020 -1430 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 1980 -1400 0 0 {name=l267 lab=delayed2}
C {lab_pin.sym} 2020 -1400 0 1 {name=l268 lab=vdd}
T {drives 150 ff in under 1 ns} 2070 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1200 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 1 {name=l269 lab=p2db}
C {lab_pin.sym} 2020 -1170 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 1980 -1200 0 0 {name=l271 lab=delayed2}
C {lab_pin.sym} 2020 -1200 0 1 {name=l272 lab=vss}
T {drives 150 ff in under 1 ns} 2070 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=M65 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -970 0 1 {name=l273 lab=strobe_s}
C {lab_pin.sym} 2020 -1030 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1980 -1000 0 0 {name=l275 lab=phase1b}
C {lab_pin.sym} 2020 -1000 0 1 {name=l276 lab=vdd}
T {series pair for 50 ff} 2070 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -770 0 1 {name=l277 lab=strobe}
C {lab_pin.sym} 2020 -830 0 1 {name=l278 lab=strobe_s}
C {lab_pin.sym} 1980 -800 0 0 {name=l279 lab=mask}
C {lab_pin.sym} 2020 -800 0 1 {name=l280 lab=vdd}
T {series pair for 50 ff} 2070 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l281 lab=strobe}
C {lab_pin.sym} 2020 -570 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1980 -600 0 0 {name=l283 lab=phase1b}
C {lab_pin.sym} 2020 -600 0 1 {name=l284 lab=vss}
T {drives 50 ff} 2070 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l285 lab=strobe}
C {lab_pin.sym} 2020 -370 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1980 -400 0 0 {name=l287 lab=mask}
C {lab_pin.sym} 2020 -400 0 1 {name=l288 lab=vss}
T {drives 50 ff} 2070 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l289 lab=testb}
C {lab_pin.sym} 2020 -230 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l291 lab=test}
C {lab_pin.sym} 2020 -200 0 1 {name=l292 lab=vdd}
T {drives two gates} 2070 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l293 lab=testb}
C {lab_pin.sym} 2020 30 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l295 lab=test}
C {lab_pin.sym} 2020 0 0 1 {name=l296 lab=vss}
T {drives two gates} 2070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M71 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l297 lab=sin_s}
C {lab_pin.sym} 2020 170 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l299 lab=delayed1b}
C {lab_pin.sym} 2020 200 0 1 {name=l300 lab=vdd}
T {series pair for 100 ff} 2070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M72 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l301 lab=sin}
C {lab_pin.sym} 2020 370 0 1 {name=l302 lab=sin_s}
C {lab_pin.sym} 1980 400 0 0 {name=l303 lab=test}
C {lab_pin.sym} 2020 400 0 1 {name=l304 lab=vdd}
T {series pair for 100 ff} 2070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l305 lab=sin}
C {lab_pin.sym} 2020 630 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l307 lab=delayed1b}
C {lab_pin.sym} 2020 600 0 1 {name=l308 lab=vss}
T {drives 100 ff} 2070 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l309 lab=sin}
C {lab_pin.sym} 2020 830 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l311 lab=test}
C {lab_pin.sym} 2020 800 0 1 {name=l312 lab=vss}
T {drives 100 ff} 2070 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l313 lab=sinb}
C {lab_pin.sym} 2020 970 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l315 lab=delayed1}
C {lab_pin.sym} 2020 1000 0 1 {name=l316 lab=vdd}
T {drives 100 ff} 2070 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l317 lab=sinb}
C {lab_pin.sym} 2020 1170 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l319 lab=testb}
C {lab_pin.sym} 2020 1200 0 1 {name=l320 lab=vdd}
T {drives 100 ff} 2070 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -1400 0 0 {name=M77 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -1430 0 1 {name=l321 lab=sinb}
C {lab_pin.sym} 2380 -1370 0 1 {name=l322 lab=sinb_s}
C {lab_pin.sym} 2340 -1400 0 0 {name=l323 lab=testb}
C {lab_pin.sym} 2380 -1400 0 1 {name=l324 lab=vss}
T {series pair for 100 ff} 2430 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -1200 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -1230 0 1 {name=l325 lab=sinb_s}
C {lab_pin.sym} 2380 -1170 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 2340 -1200 0 0 {name=l327 lab=delayed1}
C {lab_pin.sym} 2380 -1200 0 1 {name=l328 lab=vss}
T {series pair for 100 ff} 2430 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -1000 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -970 0 1 {name=l329 lab=scm_s}
C {lab_pin.sym} 2380 -1030 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 2340 -1000 0 0 {name=l331 lab=delayed1b}
C {lab_pin.sym} 2380 -1000 0 1 {name=l332 lab=vdd}
T {series pair for 100 ff} 2430 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -800 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -770 0 1 {name=l333 lab=scm}
C {lab_pin.sym} 2380 -830 0 1 {name=l334 lab=scm_s}
C {lab_pin.sym} 2340 -800 0 0 {name=l335 lab=testb}
C {lab_pin.sym} 2380 -800 0 1 {name=l336 lab=vdd}
T {series pair for 100 ff} 2430 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -600 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -630 0 1 {name=l337 lab=scm}
C {lab_pin.sym} 2380 -570 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 2340 -600 0 0 {name=l339 lab=delayed1b}
C {lab_pin.sym} 2380 -600 0 1 {name=l340 lab=vss}
T {drives 100 ff} 2430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -400 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -430 0 1 {name=l341 lab=scm}
C {lab_pin.sym} 2380 -370 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 2340 -400 0 0 {name=l343 lab=testb}
C {lab_pin.sym} 2380 -400 0 1 {name=l344 lab=vss}
T {drives 100 ff} 2430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -170 0 1 {name=l345 lab=scmb}
C {lab_pin.sym} 2380 -230 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 2340 -200 0 0 {name=l347 lab=delayed1}
C {lab_pin.sym} 2380 -200 0 1 {name=l348 lab=vdd}
T {drives 100 ff} 2430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 0 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 30 0 1 {name=l349 lab=scmb}
C {lab_pin.sym} 2380 -30 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 2340 0 0 0 {name=l351 lab=test}
C {lab_pin.sym} 2380 0 0 1 {name=l352 lab=vdd}
T {drives 100 ff} 2430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 200 0 0 {name=M85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 170 0 1 {name=l353 lab=scmb}
C {lab_pin.sym} 2380 230 0 1 {name=l354 lab=scmb_s}
C {lab_pin.sym} 2340 200 0 0 {name=l355 lab=test}
C {lab_pin.sym} 2380 200 0 1 {name=l356 lab=vss}
T {series pair for 100 ff} 2430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 400 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 370 0 1 {name=l357 lab=scmb_s}
C {lab_pin.sym} 2380 430 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 2340 400 0 0 {name=l359 lab=delayed1}
C {lab_pin.sym} 2380 400 0 1 {name=l360 lab=vss}
T {series pair for 100 ff} 2430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 600 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 630 0 1 {name=l361 lab=yb}
C {lab_pin.sym} 2380 570 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 2340 600 0 0 {name=l363 lab=y}
C {lab_pin.sym} 2380 600 0 1 {name=l364 lab=vdd}
T {drives two gates} 2430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 800 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 770 0 1 {name=l365 lab=yb}
C {lab_pin.sym} 2380 830 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 2340 800 0 0 {name=l367 lab=y}
C {lab_pin.sym} 2380 800 0 1 {name=l368 lab=vss}
T {drives two gates} 2430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1000 0 0 {name=M89 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1030 0 1 {name=l369 lab=dp_s}
C {lab_pin.sym} 2380 970 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} 2340 1000 0 0 {name=l371 lab=delayed2b}
C {lab_pin.sym} 2380 1000 0 1 {name=l372 lab=vdd}
T {series pair for 150 ff} 2430 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1200 0 0 {name=M90 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1230 0 1 {name=l373 lab=dp}
C {lab_pin.sym} 2380 1170 0 1 {name=l374 lab=dp_s}
C {lab_pin.sym} 2340 1200 0 0 {name=l375 lab=yb}
C {lab_pin.sym} 2380 1200 0 1 {name=l376 lab=vdd}
T {series pair for 150 ff} 2430 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -1400 0 0 {name=M91 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -1430 0 1 {name=l377 lab=dp}
C {lab_pin.sym} 2740 -1370 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 2700 -1400 0 0 {name=l379 lab=delayed2b}
C {lab_pin.sym} 2740 -1400 0 1 {name=l380 lab=vss}
T {drives 150 ff} 2790 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -1200 0 0 {name=M92 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -1230 0 1 {name=l381 lab=dp}
C {lab_pin.sym} 2740 -1170 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 2700 -1200 0 0 {name=l383 lab=yb}
C {lab_pin.sym} 2740 -1200 0 1 {name=l384 lab=vss}
T {drives 150 ff} 2790 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -1000 0 0 {name=M93 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -970 0 1 {name=l385 lab=dpb}
C {lab_pin.sym} 2740 -1030 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 2700 -1000 0 0 {name=l387 lab=delayed2}
C {lab_pin.sym} 2740 -1000 0 1 {name=l388 lab=vdd}
T {drives 150 ff} 2790 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -800 0 0 {name=M94 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -770 0 1 {name=l389 lab=dpb}
C {lab_pin.sym} 2740 -830 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 2700 -800 0 0 {name=l391 lab=y}
C {lab_pin.sym} 2740 -800 0 1 {name=l392 lab=vdd}
T {drives 150 ff} 2790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -600 0 0 {name=M95 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -630 0 1 {name=l393 lab=dpb}
C {lab_pin.sym} 2740 -570 0 1 {name=l394 lab=dpb_s}
C {lab_pin.sym} 2700 -600 0 0 {name=l395 lab=y}
C {lab_pin.sym} 2740 -600 0 1 {name=l396 lab=vss}
T {series pair for 150 ff} 2790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -400 0 0 {name=M96 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 1 {name=l397 lab=dpb_s}
C {lab_pin.sym} 2740 -370 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 2700 -400 0 0 {name=l399 lab=delayed2}
C {lab_pin.sym} 2740 -400 0 1 {name=l400 lab=vss}
T {series pair for 150 ff} 2790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -200 0 0 {name=M97 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -170 0 1 {name=l401 lab=dn_s}
C {lab_pin.sym} 2740 -230 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 2700 -200 0 0 {name=l403 lab=delayed2b}
C {lab_pin.sym} 2740 -200 0 1 {name=l404 lab=vdd}
T {series pair for 150 ff} 2790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=M98 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 1 {name=l405 lab=dn}
C {lab_pin.sym} 2740 -30 0 1 {name=l406 lab=dn_s}
C {lab_pin.sym} 2700 0 0 0 {name=l407 lab=y}
C {lab_pin.sym} 2740 0 0 1 {name=l408 lab=vdd}
T {series pair for 150 ff} 2790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 200 0 0 {name=M99 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 170 0 1 {name=l409 lab=dn}
C {lab_pin.sym} 2740 230 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 2700 200 0 0 {name=l411 lab=delayed2b}
C {lab_pin.sym} 2740 200 0 1 {name=l412 lab=vss}
T {drives 150 ff} 2790 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 400 0 0 {name=M100 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 370 0 1 {name=l413 lab=dn}
C {lab_pin.sym} 2740 430 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 2700 400 0 0 {name=l415 lab=y}
C {lab_pin.sym} 2740 400 0 1 {name=l416 lab=vss}
T {drives 150 ff} 2790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 600 0 0 {name=M101 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 630 0 1 {name=l417 lab=dnb}
C {lab_pin.sym} 2740 570 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 2700 600 0 0 {name=l419 lab=delayed2}
C {lab_pin.sym} 2740 600 0 1 {name=l420 lab=vdd}
T {drives 150 ff} 2790 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 800 0 0 {name=M102 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 830 0 1 {name=l421 lab=dnb}
C {lab_pin.sym} 2740 770 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 2700 800 0 0 {name=l423 lab=yb}
C {lab_pin.sym} 2740 800 0 1 {name=l424 lab=vdd}
T {drives 150 ff} 2790 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1000 0 0 {name=M103 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 970 0 1 {name=l425 lab=dnb}
C {lab_pin.sym} 2740 1030 0 1 {name=l426 lab=dnb_s}
C {lab_pin.sym} 2700 1000 0 0 {name=l427 lab=yb}
C {lab_pin.sym} 2740 1000 0 1 {name=l428 lab=vss}
T {series pair for 150 ff} 2790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1200 0 0 {name=M104 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1170 0 1 {name=l429 lab=dnb_s}
C {lab_pin.sym} 2740 1230 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 2700 1200 0 0 {name=l431 lab=delayed2}
C {lab_pin.sym} 2740 1200 0 1 {name=l432 lab=vss}
T {series pair for 150 ff} 2790 1180 0 0 0.2 0.2 {}
