v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -1600 0 0 {name=pinp lab=inp}
C {ipin.sym} 320 -1600 0 0 {name=pinn lab=inn}
C {ipin.sym} 440 -1600 0 0 {name=pstrobe lab=strobe}
C {ipin.sym} 560 -1600 0 0 {name=prst lab=rst}
C {opin.sym} 680 -1600 0 0 {name=py lab=y}
C {opin.sym} 800 -1600 0 0 {name=pyb lab=yb}
C {iopin.sym} 920 -1600 0 0 {name=pvdd lab=vdd}
C {iopin.sym} 1040 -1600 0 0 {name=pvss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1400 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 220 -1370 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 -1400 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 220 -1400 0 1 {name=l4 lab=vss}
T {pulls the pair source low fast} 270 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1200 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 1 {name=l5 lab=xa}
C {lab_pin.sym} 220 -1170 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 180 -1200 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 220 -1200 0 1 {name=l8 lab=vss}
T {8 um2 each, offset against kickback} 270 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1000 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 220 -970 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 180 -1000 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 220 -1000 0 1 {name=l12 lab=vss}
T {8 um2 each, offset against kickback} 270 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l13 lab=oa}
C {lab_pin.sym} 220 -770 0 1 {name=l14 lab=xa}
C {lab_pin.sym} 180 -800 0 0 {name=l15 lab=ob}
C {lab_pin.sym} 220 -800 0 1 {name=l16 lab=vss}
T {latch, offset divided by pair gain} 270 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l17 lab=ob}
C {lab_pin.sym} 220 -570 0 1 {name=l18 lab=xb}
C {lab_pin.sym} 180 -600 0 0 {name=l19 lab=oa}
C {lab_pin.sym} 220 -600 0 1 {name=l20 lab=vss}
T {latch, offset divided by pair gain} 270 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l21 lab=oa}
C {lab_pin.sym} 220 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l23 lab=ob}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=vdd}
T {latch, matches the nmos pair} 270 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l25 lab=ob}
C {lab_pin.sym} 220 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=oa}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vdd}
T {latch, matches the nmos pair} 270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=oa}
C {lab_pin.sym} 220 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l31 lab=strobe}
C {lab_pin.sym} 220 0 0 1 {name=l32 lab=vdd}
T {precharge within the phi2 half period} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=ob}
C {lab_pin.sym} 220 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l35 lab=strobe}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vdd}
T {precharge within the phi2 half period} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 220 370 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=strobe}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=vdd}
T {precharge within the phi2 half period} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 220 570 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l43 lab=strobe}
C {lab_pin.sym} 220 600 0 1 {name=l44 lab=vdd}
T {precharge within the phi2 half period} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l45 lab=sa}
C {lab_pin.sym} 220 770 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l47 lab=oa}
C {lab_pin.sym} 220 800 0 1 {name=l48 lab=vdd}
T {weak, keeps the threshold low} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l49 lab=sa}
C {lab_pin.sym} 220 1030 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l51 lab=oa}
C {lab_pin.sym} 220 1000 0 1 {name=l52 lab=vss}
T {low threshold, ignores the common droop} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 220 1170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l55 lab=ob}
C {lab_pin.sym} 220 1200 0 1 {name=l56 lab=vdd}
T {weak, keeps the threshold low} 270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1430 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 580 -1370 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 540 -1400 0 0 {name=l59 lab=ob}
C {lab_pin.sym} 580 -1400 0 1 {name=l60 lab=vss}
T {low threshold, ignores the common droop} 630 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1170 0 1 {name=l61 lab=da}
C {lab_pin.sym} 580 -1230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 540 -1200 0 0 {name=l63 lab=sa}
C {lab_pin.sym} 580 -1200 0 1 {name=l64 lab=vdd}
T {drives one latch gate} 630 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1000 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1030 0 1 {name=l65 lab=da}
C {lab_pin.sym} 580 -970 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 540 -1000 0 0 {name=l67 lab=sa}
C {lab_pin.sym} 580 -1000 0 1 {name=l68 lab=vss}
T {drives one latch gate} 630 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -770 0 1 {name=l69 lab=db}
C {lab_pin.sym} 580 -830 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 540 -800 0 0 {name=l71 lab=sb}
C {lab_pin.sym} 580 -800 0 1 {name=l72 lab=vdd}
T {drives one latch gate} 630 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l73 lab=db}
C {lab_pin.sym} 580 -570 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 540 -600 0 0 {name=l75 lab=sb}
C {lab_pin.sym} 580 -600 0 1 {name=l76 lab=vss}
T {drives one latch gate} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 1 {name=l77 lab=y_t}
C {lab_pin.sym} 580 -430 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 540 -400 0 0 {name=l79 lab=da}
C {lab_pin.sym} 580 -400 0 1 {name=l80 lab=vdd}
T {drives the clock generator gates} 630 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l81 lab=y_t}
C {lab_pin.sym} 580 -230 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l83 lab=yb}
C {lab_pin.sym} 580 -200 0 1 {name=l84 lab=vdd}
T {drives the clock generator gates} 630 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l85 lab=y}
C {lab_pin.sym} 580 -30 0 1 {name=l86 lab=y_t}
C {lab_pin.sym} 540 0 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 580 0 0 1 {name=l88 lab=vdd}
T {drives the clock generator gates} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l89 lab=y}
C {lab_pin.sym} 580 230 0 1 {name=l90 lab=y_s}
C {lab_pin.sym} 540 200 0 0 {name=l91 lab=yb}
C {lab_pin.sym} 580 200 0 1 {name=l92 lab=vss}
T {drives the clock generator gates} 630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l93 lab=y_s}
C {lab_pin.sym} 580 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l95 lab=da}
C {lab_pin.sym} 580 400 0 1 {name=l96 lab=vss}
T {drives the clock generator gates} 630 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l97 lab=y}
C {lab_pin.sym} 580 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l99 lab=rst}
C {lab_pin.sym} 580 600 0 1 {name=l100 lab=vss}
T {drives the clock generator gates} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l101 lab=yb}
C {lab_pin.sym} 580 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l103 lab=db}
C {lab_pin.sym} 580 800 0 1 {name=l104 lab=vdd}
T {drives the clock generator gates} 630 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l105 lab=yb}
C {lab_pin.sym} 580 970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l107 lab=y}
C {lab_pin.sym} 580 1000 0 1 {name=l108 lab=vdd}
T {drives the clock generator gates} 630 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l109 lab=yb}
C {lab_pin.sym} 580 1230 0 1 {name=l110 lab=yb_s}
C {lab_pin.sym} 540 1200 0 0 {name=l111 lab=y}
C {lab_pin.sym} 580 1200 0 1 {name=l112 lab=vss}
T {drives the clock generator gates} 630 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1400 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1430 0 1 {name=l113 lab=yb_s}
C {lab_pin.sym} 940 -1370 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 900 -1400 0 0 {name=l115 lab=db}
C {lab_pin.sym} 940 -1400 0 1 {name=l116 lab=vss}
T {drives the clock generator gates} 990 -1420 0 0 0.2 0.2 {}
