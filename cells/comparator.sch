v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 160 -700 0 0 0.4 0.4 {}
T {buffers} 880 -700 0 0 0.4 0.4 {}
T {set-reset latch, reset forces y low} 1180 -700 0 0 0.4 0.4 {}
C {iopin.sym} -100 -640 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -100 300 0 0 {name=pvss lab=vss}
C {ipin.sym} -100 -120 0 0 {name=pinp lab=inp}
C {ipin.sym} -100 -20 0 0 {name=pinn lab=inn}
C {ipin.sym} -100 60 0 0 {name=pstrobe lab=strobe}
C {ipin.sym} -100 140 0 0 {name=prst lab=rst}
C {opin.sym} 1700 -350 0 0 {name=py lab=y}
C {opin.sym} 1700 10 0 0 {name=pyb lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -480 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -510 3 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -480 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 40 -480 0 0 {name=l3 lab=strobe}
T {precharge within
the phi2 half period} -80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 3 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -480 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -480 0 0 {name=l6 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -480 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -510 3 0 {name=l7 lab=vdd}
C {lab_pin.sym} 360 -480 0 1 {name=l8 lab=vdd}
T {latch, matches the nmos pair} 240 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -480 0 1 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -510 3 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 -480 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -510 3 0 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -480 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -480 0 1 {name=l13 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 3 0 {name=l14 lab=vdd}
C {lab_pin.sym} 720 -480 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 760 -480 0 1 {name=l16 lab=strobe}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -300 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -300 0 1 {name=l17 lab=vss}
T {latch, offset divided
by pair gain} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 1 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -120 0 1 {name=l19 lab=vss}
T {8 um2 each, offset
against kickback} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -120 0 1 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 90 1 0 {name=l21 lab=vss}
C {lab_pin.sym} 400 60 0 1 {name=l22 lab=vss}
T {pulls the pair source low fast} 440 30 0 0 0.2 0.2 {}
N 360 -450 360 -330 {lab=oa}
N 220 -450 220 -420 {lab=oa}
N 220 -420 360 -420 {lab=oa}
N 360 -390 880 -390 {lab=oa}
C {lab_wire.sym} 640 -390 0 0 {name=l58 lab=oa}
N 480 -480 480 -390 {lab=oa}
N 480 -390 480 -300 {lab=oa}
N 440 -450 440 -330 {lab=ob}
N 580 -450 580 -420 {lab=ob}
N 580 -420 440 -420 {lab=ob}
N 440 -370 320 -370 {lab=ob}
N 320 -480 320 -370 {lab=ob}
N 320 -370 320 -300 {lab=ob}
N 440 -350 800 -350 {lab=ob}
C {lab_wire.sym} 640 -350 0 0 {name=l59 lab=ob}
N 800 -350 800 60 {lab=ob}
N 800 60 880 60 {lab=ob}
N 360 -270 360 -150 {lab=xa}
N 80 -450 80 -210 {lab=xa}
N 80 -210 360 -210 {lab=xa}
N 440 -270 440 -150 {lab=xb}
N 720 -450 720 -210 {lab=xb}
N 720 -210 440 -210 {lab=xb}
N 360 -90 360 -60 {lab=tail}
N 440 -90 440 -60 {lab=tail}
N 360 -60 440 -60 {lab=tail}
N 400 -60 400 30 {lab=tail}
N -100 -120 320 -120 {lab=inp}
N -100 -20 520 -20 {lab=inn}
N 520 -20 520 -120 {lab=inn}
N 520 -120 480 -120 {lab=inn}
N -100 60 360 60 {lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 3 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l24 lab=vdd}
T {weak, keeps the
threshold low} 840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -270 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l26 lab=vss}
T {low threshold, ignores
the common droop} 840 -230 0 0 0.2 0.2 {}
N 880 -500 880 -300 {lab=oa}
N 920 -470 920 -330 {lab=sa}
N 920 -400 1000 -400 {lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -530 3 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -300 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -270 1 0 {name=l29 lab=vss}
C {lab_pin.sym} 1040 -300 0 1 {name=l30 lab=vss}
T {drives one
latch gate} 1060 -600 0 0 0.2 0.2 {}
N 1000 -500 1000 -300 {lab=sa}
N 1040 -470 1040 -330 {lab=da}
N 1040 -400 1140 -400 {lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 3 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -40 0 1 {name=l32 lab=vdd}
T {weak, keeps the
threshold low} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 1 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l34 lab=vss}
T {low threshold, ignores
the common droop} 840 230 0 0 0.2 0.2 {}
N 880 -40 880 160 {lab=ob}
N 920 -10 920 130 {lab=sb}
N 920 60 1000 60 {lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -40 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -70 3 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1040 -40 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 160 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 190 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 1040 160 0 1 {name=l38 lab=vss}
T {drives one
latch gate} 1060 220 0 0 0.2 0.2 {}
N 1000 -40 1000 160 {lab=sb}
N 1040 -10 1040 130 {lab=db}
N 1040 60 1140 60 {lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 3 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -500 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -530 3 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1360 -500 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -400 0 1 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -400 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1400 -400 0 1 {name=l44 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -300 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -170 1 0 {name=l46 lab=vss}
C {lab_pin.sym} 1360 -200 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -270 1 0 {name=l48 lab=vss}
C {lab_pin.sym} 1500 -300 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1460 -300 0 0 {name=l50 lab=rst}
T {minimum gates, they drive only
the clock generator's gates} 1420 -620 0 0 0.2 0.2 {}
N 1140 -500 1140 -200 {lab=da}
N 1140 -500 1180 -500 {lab=da}
N 1140 -200 1320 -200 {lab=da}
N 1220 -470 1220 -450 {lab=y_t}
N 1360 -470 1360 -430 {lab=y_t}
N 1220 -450 1360 -450 {lab=y_t}
N 1360 -370 1360 -330 {lab=y}
N 1360 -350 1700 -350 {lab=y}
N 1500 -350 1500 -330 {lab=y}
N 1360 -270 1360 -230 {lab=y_s}
N 1560 -350 1560 -100 {lab=y}
N 1560 -100 1300 -100 {lab=y}
N 1300 -100 1300 100 {lab=y}
N 1300 -40 1320 -40 {lab=y}
N 1300 100 1320 100 {lab=y}
N 1300 -500 1300 -250 {lab=yb}
N 1300 -500 1320 -500 {lab=yb}
N 1300 -300 1320 -300 {lab=yb}
N 1300 -250 1600 -250 {lab=yb}
N 1600 -250 1600 10 {lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 3 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 -40 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -40 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -70 3 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1360 -40 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 100 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 230 1 0 {name=l56 lab=vss}
C {lab_pin.sym} 1360 200 0 1 {name=l57 lab=vss}
N 1140 -40 1140 200 {lab=db}
N 1140 -40 1180 -40 {lab=db}
N 1140 200 1320 200 {lab=db}
N 1220 -10 1220 10 {lab=yb}
N 1360 -10 1360 10 {lab=yb}
N 1360 10 1360 70 {lab=yb}
N 1220 10 1700 10 {lab=yb}
N 1360 130 1360 170 {lab=yb_s}
C {lab_wire.sym} 360 -210 3 0 {name=l60 sig_type=std_logic lab=xa}
C {lab_wire.sym} 440 -210 3 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_wire.sym} 360 -75 3 0 {name=l62 sig_type=std_logic lab=tail}
C {lab_wire.sym} 920 -400 3 0 {name=l63 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1040 -400 3 0 {name=l64 sig_type=std_logic lab=da}
C {lab_wire.sym} 920 60 3 0 {name=l65 sig_type=std_logic lab=sb}
C {lab_wire.sym} 1040 60 3 0 {name=l66 sig_type=std_logic lab=db}
C {lab_wire.sym} 1220 -460 3 0 {name=l67 sig_type=std_logic lab=y_t}
C {lab_wire.sym} 1360 -240 3 0 {name=l68 sig_type=std_logic lab=y_s}
C {lab_wire.sym} 1360 150 3 0 {name=l69 sig_type=std_logic lab=yb_s}
