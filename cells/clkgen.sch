v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock} 340 -120 0 0 0.4 0.4 {}
T {light load, fast
edge} 470 80 0 0 0.2 0.2 {}
T {light load, fast
edge} 470 760 0 0 0.2 0.2 {}
T {reset latch, released only while clk is high} 680 -120 0 0 0.4 0.4 {}
T {latch, light load} 810 80 0 0 0.2 0.2 {}
T {latch, light load} 810 160 0 0 0.2 0.2 {}
T {latch, light load} 1070 80 0 0 0.2 0.2 {}
T {latch, light load} 1330 80 0 0 0.2 0.2 {}
T {latch, light load} 810 760 0 0 0.2 0.2 {}
T {latch, light load} 810 680 0 0 0.2 0.2 {}
T {latch, light load} 1070 760 0 0 0.2 0.2 {}
T {latch, light load} 1330 760 0 0 0.2 0.2 {}
T {strobe mask} 1540 -120 0 0 0.4 0.4 {}
T {latch, light load} 1670 80 0 0 0.2 0.2 {}
T {latch, light load} 1670 160 0 0 0.2 0.2 {}
T {latch, light load} 1930 80 0 0 0.2 0.2 {}
T {latch, light load} 2190 80 0 0 0.2 0.2 {}
T {latch, light load} 1670 760 0 0 0.2 0.2 {}
T {latch, light load} 1670 680 0 0 0.2 0.2 {}
T {latch, light load} 1930 760 0 0 0.2 0.2 {}
T {latch, light load} 2190 760 0 0 0.2 0.2 {}
T {phase requests} 2400 -120 0 0 0.4 0.4 {}
T {series pair, 3x
for rise} 2530 80 0 0 0.2 0.2 {}
T {series pair, 3x
for rise} 2530 160 0 0 0.2 0.2 {}
T {drives one nor} 2790 80 0 0 0.2 0.2 {}
T {drives two gates} 2530 760 0 0 0.2 0.2 {}
T {drives two gates} 2790 760 0 0 0.2 0.2 {}
T {drives one nor} 3050 760 0 0 0.2 0.2 {}
T {cross-coupled nor} 3260 -120 0 0 0.4 0.4 {}
T {series pair, 3x
for rise} 3390 80 0 0 0.2 0.2 {}
T {series pair, 3x
for rise} 3390 160 0 0 0.2 0.2 {}
T {series pair, 3x
for rise} 3650 80 0 0 0.2 0.2 {}
T {series pair, 3x
for rise} 3650 160 0 0 0.2 0.2 {}
T {drives rc delay
only} 3390 760 0 0 0.2 0.2 {}
T {drives rc delay
only} 3650 760 0 0 0.2 0.2 {}
T {drives rc delay
only} 3910 760 0 0 0.2 0.2 {}
T {drives rc delay
only} 4170 760 0 0 0.2 0.2 {}
T {40 kohm with 100
ff, about 3 ns
gap, four equal
sections as drawn} 4460 630 0 0 0.2 0.2 {}
T {mim, tracks pvt
better than gates} 4780 760 0 0 0.2 0.2 {}
T {phi1} 4800 -120 0 0 0.4 0.4 {}
T {slow rc input,
sized for edge
rate} 4930 80 0 0 0.2 0.2 {}
T {one driver and the
rc} 5190 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 5450 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 5710 80 0 0 0.2 0.2 {}
T {slow rc input,
sized for edge
rate} 4930 760 0 0 0.2 0.2 {}
T {one driver and the
rc} 5190 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 5450 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 5710 760 0 0 0.2 0.2 {}
T {19 kohm with 100
ff, about 2 ns
delay, four equal
sections as drawn} 6000 630 0 0 0.2 0.2 {}
T {mim, tracks pvt
better than gates} 6320 760 0 0 0.2 0.2 {}
T {delayed phi1} 6340 -120 0 0 0.4 0.4 {}
T {slow rc input,
sized for edge
rate} 6470 80 0 0 0.2 0.2 {}
T {fans out to four
gates} 6730 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 6990 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 7250 80 0 0 0.2 0.2 {}
T {slow rc input,
sized for edge
rate} 6470 760 0 0 0.2 0.2 {}
T {fans out to four
gates} 6730 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 6990 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 7250 760 0 0 0.2 0.2 {}
T {40 kohm with 100
ff, about 3 ns
gap, four equal
sections as drawn} 7540 630 0 0 0.2 0.2 {}
T {mim, tracks pvt
better than gates} 7860 760 0 0 0.2 0.2 {}
T {phi2} 7880 -120 0 0 0.4 0.4 {}
T {slow rc input,
sized for edge
rate} 8010 80 0 0 0.2 0.2 {}
T {one driver and the
rc} 8270 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 8530 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 8790 80 0 0 0.2 0.2 {}
T {slow rc input,
sized for edge
rate} 8010 760 0 0 0.2 0.2 {}
T {one driver and the
rc} 8270 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 8530 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 8790 760 0 0 0.2 0.2 {}
T {19 kohm with 100
ff, about 2 ns
delay, four equal
sections as drawn} 9080 630 0 0 0.2 0.2 {}
T {mim, tracks pvt
better than gates} 9400 760 0 0 0.2 0.2 {}
T {delayed phi2} 9420 -120 0 0 0.4 0.4 {}
T {slow rc input,
sized for edge
rate} 9550 80 0 0 0.2 0.2 {}
T {fans out to four
gates} 9810 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 10070 80 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 10330 80 0 0 0.2 0.2 {}
T {slow rc input,
sized for edge
rate} 9550 760 0 0 0.2 0.2 {}
T {fans out to four
gates} 9810 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 10070 760 0 0 0.2 0.2 {}
T {drives 150 ff in
under 1 ns} 10330 760 0 0 0.2 0.2 {}
T {comparator strobe} 10540 -120 0 0 0.4 0.4 {}
T {series pair for 50
ff} 10670 80 0 0 0.2 0.2 {}
T {series pair for 50
ff} 10670 160 0 0 0.2 0.2 {}
T {drives 50 ff} 10670 760 0 0 0.2 0.2 {}
T {drives 50 ff} 10930 760 0 0 0.2 0.2 {}
T {input and test gating} 11140 -120 0 0 0.4 0.4 {}
T {drives two gates} 11270 80 0 0 0.2 0.2 {}
T {series pair for
100 ff} 11530 80 0 0 0.2 0.2 {}
T {series pair for
100 ff} 11530 160 0 0 0.2 0.2 {}
T {drives 100 ff} 11790 80 0 0 0.2 0.2 {}
T {drives 100 ff} 12050 80 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12310 80 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12310 160 0 0 0.2 0.2 {}
T {drives 100 ff} 12570 80 0 0 0.2 0.2 {}
T {drives 100 ff} 12830 80 0 0 0.2 0.2 {}
T {drives two gates} 11270 760 0 0 0.2 0.2 {}
T {drives 100 ff} 11530 760 0 0 0.2 0.2 {}
T {drives 100 ff} 11790 760 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12050 760 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12050 680 0 0 0.2 0.2 {}
T {drives 100 ff} 12310 760 0 0 0.2 0.2 {}
T {drives 100 ff} 12570 760 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12830 760 0 0 0.2 0.2 {}
T {series pair for
100 ff} 12830 680 0 0 0.2 0.2 {}
T {dac steering} 13040 -120 0 0 0.4 0.4 {}
T {drives two gates} 13170 80 0 0 0.2 0.2 {}
T {series pair for
150 ff} 13430 80 0 0 0.2 0.2 {}
T {series pair for
150 ff} 13430 160 0 0 0.2 0.2 {}
T {drives 150 ff} 13690 80 0 0 0.2 0.2 {}
T {drives 150 ff} 13950 80 0 0 0.2 0.2 {}
T {series pair for
150 ff} 14210 80 0 0 0.2 0.2 {}
T {series pair for
150 ff} 14210 160 0 0 0.2 0.2 {}
T {drives 150 ff} 14470 80 0 0 0.2 0.2 {}
T {drives 150 ff} 14730 80 0 0 0.2 0.2 {}
T {drives two gates} 13170 760 0 0 0.2 0.2 {}
T {drives 150 ff} 13430 760 0 0 0.2 0.2 {}
T {drives 150 ff} 13690 760 0 0 0.2 0.2 {}
T {series pair for
150 ff} 13950 760 0 0 0.2 0.2 {}
T {series pair for
150 ff} 13950 680 0 0 0.2 0.2 {}
T {drives 150 ff} 14210 760 0 0 0.2 0.2 {}
T {drives 150 ff} 14470 760 0 0 0.2 0.2 {}
T {series pair for
150 ff} 14730 760 0 0 0.2 0.2 {}
T {series pair for
150 ff} 14730 680 0 0 0.2 0.2 {}
N 420 70 420 0 {}
N 420 810 420 880 {}
N 760 70 760 0 {}
N 760 130 760 150 {}
N 1020 70 1020 0 {}
N 1280 70 1280 0 {}
N 760 810 760 880 {}
N 760 750 760 730 {}
N 1020 810 1020 880 {}
N 1280 810 1280 880 {}
N 1620 70 1620 0 {}
N 1620 130 1620 150 {}
N 1880 70 1880 0 {}
N 2140 70 2140 0 {}
N 1620 810 1620 880 {}
N 1620 750 1620 730 {}
N 1880 810 1880 880 {}
N 2140 810 2140 880 {}
N 2480 70 2480 0 {}
N 2480 130 2480 150 {}
N 2740 70 2740 0 {}
N 2480 810 2480 880 {}
N 2740 810 2740 880 {}
N 3000 810 3000 880 {}
N 3340 70 3340 0 {}
N 3340 130 3340 150 {}
N 3600 70 3600 0 {}
N 3600 130 3600 150 {}
N 3340 810 3340 880 {}
N 3600 810 3600 880 {}
N 3860 810 3860 880 {}
N 4120 810 4120 880 {}
N 4510 700 4530 700 {}
N 4590 700 4610 700 {}
N 4670 700 4690 700 {}
N 4750 700 4750 750 {}
N 4750 810 4750 880 {}
N 4880 70 4880 0 {}
N 5140 70 5140 0 {}
N 5400 70 5400 0 {}
N 5660 70 5660 0 {}
N 4880 810 4880 880 {}
N 5140 810 5140 880 {}
N 5400 810 5400 880 {}
N 5660 810 5660 880 {}
N 6050 700 6070 700 {}
N 6130 700 6150 700 {}
N 6210 700 6230 700 {}
N 6290 700 6290 750 {}
N 6290 810 6290 880 {}
N 6420 70 6420 0 {}
N 6680 70 6680 0 {}
N 6940 70 6940 0 {}
N 7200 70 7200 0 {}
N 6420 810 6420 880 {}
N 6680 810 6680 880 {}
N 6940 810 6940 880 {}
N 7200 810 7200 880 {}
N 7590 700 7610 700 {}
N 7670 700 7690 700 {}
N 7750 700 7770 700 {}
N 7830 700 7830 750 {}
N 7830 810 7830 880 {}
N 7960 70 7960 0 {}
N 8220 70 8220 0 {}
N 8480 70 8480 0 {}
N 8740 70 8740 0 {}
N 7960 810 7960 880 {}
N 8220 810 8220 880 {}
N 8480 810 8480 880 {}
N 8740 810 8740 880 {}
N 9130 700 9150 700 {}
N 9210 700 9230 700 {}
N 9290 700 9310 700 {}
N 9370 700 9370 750 {}
N 9370 810 9370 880 {}
N 9500 70 9500 0 {}
N 9760 70 9760 0 {}
N 10020 70 10020 0 {}
N 10280 70 10280 0 {}
N 9500 810 9500 880 {}
N 9760 810 9760 880 {}
N 10020 810 10020 880 {}
N 10280 810 10280 880 {}
N 10620 70 10620 0 {}
N 10620 130 10620 150 {}
N 10620 810 10620 880 {}
N 10880 810 10880 880 {}
N 11220 70 11220 0 {}
N 11480 70 11480 0 {}
N 11480 130 11480 150 {}
N 11740 70 11740 0 {}
N 12000 70 12000 0 {}
N 12260 70 12260 0 {}
N 12260 130 12260 150 {}
N 12520 70 12520 0 {}
N 12780 70 12780 0 {}
N 11220 810 11220 880 {}
N 11480 810 11480 880 {}
N 11740 810 11740 880 {}
N 12000 810 12000 880 {}
N 12000 750 12000 730 {}
N 12260 810 12260 880 {}
N 12520 810 12520 880 {}
N 12780 810 12780 880 {}
N 12780 750 12780 730 {}
N 13120 70 13120 0 {}
N 13380 70 13380 0 {}
N 13380 130 13380 150 {}
N 13640 70 13640 0 {}
N 13900 70 13900 0 {}
N 14160 70 14160 0 {}
N 14160 130 14160 150 {}
N 14420 70 14420 0 {}
N 14680 70 14680 0 {}
N 13120 810 13120 880 {}
N 13380 810 13380 880 {}
N 13640 810 13640 880 {}
N 13900 810 13900 880 {}
N 13900 750 13900 730 {}
N 14160 810 14160 880 {}
N 14420 810 14420 880 {}
N 14680 810 14680 880 {}
N 14680 750 14680 730 {}
N 380 100 380 320 {}
N 420 130 420 340 {}
N 380 780 370 780 {}
N 370 780 370 320 {}
N 420 750 430 750 {}
N 430 750 430 340 {}
N 720 100 700 100 {}
N 700 100 700 360 {}
N 720 180 720 300 {}
N 760 210 760 380 {}
N 760 140 800 140 {}
N 800 140 800 400 {}
N 980 100 980 340 {}
N 1020 130 1020 400 {}
N 1240 100 1240 380 {}
N 1280 130 1280 360 {}
N 720 780 690 780 {}
N 690 780 690 360 {}
N 720 700 710 700 {}
N 710 700 710 340 {}
N 760 670 770 670 {}
N 770 670 770 380 {}
N 980 780 970 780 {}
N 970 780 970 300 {}
N 1020 750 1030 750 {}
N 1030 750 1030 380 {}
N 1240 780 1230 780 {}
N 1230 780 1230 380 {}
N 1280 750 1290 750 {}
N 1290 750 1290 360 {}
N 1580 100 1560 100 {}
N 1560 100 1560 300 {}
N 1580 180 1580 360 {}
N 1620 210 1620 380 {}
N 1620 140 1660 140 {}
N 1660 140 1660 400 {}
N 1840 100 1840 340 {}
N 1880 130 1880 400 {}
N 2100 100 2100 380 {}
N 2140 130 2140 300 {}
N 1580 780 1550 780 {}
N 1550 780 1550 300 {}
N 1580 700 1570 700 {}
N 1570 700 1570 340 {}
N 1620 670 1630 670 {}
N 1630 670 1630 380 {}
N 1840 780 1830 780 {}
N 1830 780 1830 360 {}
N 1880 750 1890 750 {}
N 1890 750 1890 380 {}
N 2100 780 2090 780 {}
N 2090 780 2090 380 {}
N 2140 750 2150 750 {}
N 2150 750 2150 300 {}
N 2440 100 2420 100 {}
N 2420 100 2420 320 {}
N 2440 180 2440 360 {}
N 2480 210 2480 320 {}
N 2700 100 2700 320 {}
N 2740 130 2740 360 {}
N 2440 780 2430 780 {}
N 2430 780 2430 320 {}
N 2480 750 2490 750 {}
N 2490 750 2490 320 {}
N 2700 780 2690 780 {}
N 2690 780 2690 360 {}
N 2740 750 2750 750 {}
N 2750 750 2750 320 {}
N 2960 780 2950 780 {}
N 2950 780 2950 320 {}
N 3000 750 3010 750 {}
N 3010 750 3010 360 {}
N 3300 100 3280 100 {}
N 3280 100 3280 320 {}
N 3300 180 3300 380 {}
N 3340 210 3340 320 {}
N 3560 100 3540 100 {}
N 3540 100 3540 360 {}
N 3560 180 3560 340 {}
N 3600 210 3600 400 {}
N 3300 780 3290 780 {}
N 3290 780 3290 320 {}
N 3340 750 3350 750 {}
N 3350 750 3350 320 {}
N 3560 780 3550 780 {}
N 3550 780 3550 380 {}
N 3600 750 3610 750 {}
N 3610 750 3610 320 {}
N 3820 780 3810 780 {}
N 3810 780 3810 360 {}
N 3860 750 3870 750 {}
N 3870 750 3870 400 {}
N 4080 780 4070 780 {}
N 4070 780 4070 340 {}
N 4120 750 4130 750 {}
N 4130 750 4130 400 {}
N 4450 700 4450 320 {}
N 4750 700 4750 320 {}
N 4840 100 4840 320 {}
N 4880 130 4880 360 {}
N 5100 100 5100 360 {}
N 5140 130 5140 320 {}
N 5360 100 5360 360 {}
N 5400 130 5400 420 {}
N 5620 100 5620 320 {}
N 5660 130 5660 440 {}
N 4840 780 4830 780 {}
N 4830 780 4830 320 {}
N 4880 750 4890 750 {}
N 4890 750 4890 360 {}
N 5100 780 5090 780 {}
N 5090 780 5090 360 {}
N 5140 750 5150 750 {}
N 5150 750 5150 320 {}
N 5360 780 5350 780 {}
N 5350 780 5350 360 {}
N 5400 750 5410 750 {}
N 5410 750 5410 420 {}
N 5620 780 5610 780 {}
N 5610 780 5610 320 {}
N 5660 750 5670 750 {}
N 5670 750 5670 440 {}
N 5990 700 5990 320 {}
N 6290 700 6290 320 {}
N 6380 100 6380 320 {}
N 6420 130 6420 460 {}
N 6640 100 6640 460 {}
N 6680 130 6680 340 {}
N 6900 100 6900 460 {}
N 6940 130 6940 320 {}
N 7160 100 7160 340 {}
N 7200 130 7200 480 {}
N 6380 780 6370 780 {}
N 6370 780 6370 320 {}
N 6420 750 6430 750 {}
N 6430 750 6430 460 {}
N 6640 780 6630 780 {}
N 6630 780 6630 460 {}
N 6680 750 6690 750 {}
N 6690 750 6690 340 {}
N 6900 780 6890 780 {}
N 6890 780 6890 460 {}
N 6940 750 6950 750 {}
N 6950 750 6950 320 {}
N 7160 780 7150 780 {}
N 7150 780 7150 340 {}
N 7200 750 7210 750 {}
N 7210 750 7210 480 {}
N 7530 700 7530 400 {}
N 7830 700 7830 400 {}
N 7920 100 7920 400 {}
N 7960 130 7960 500 {}
N 8180 100 8180 500 {}
N 8220 130 8220 400 {}
N 8440 100 8440 500 {}
N 8480 130 8480 520 {}
N 8700 100 8700 400 {}
N 8740 130 8740 500 {}
N 7920 780 7910 780 {}
N 7910 780 7910 400 {}
N 7960 750 7970 750 {}
N 7970 750 7970 500 {}
N 8180 780 8170 780 {}
N 8170 780 8170 500 {}
N 8220 750 8230 750 {}
N 8230 750 8230 400 {}
N 8440 780 8430 780 {}
N 8430 780 8430 500 {}
N 8480 750 8490 750 {}
N 8490 750 8490 520 {}
N 8700 780 8690 780 {}
N 8690 780 8690 400 {}
N 8740 750 8750 750 {}
N 8750 750 8750 500 {}
N 9070 700 9070 400 {}
N 9370 700 9370 400 {}
N 9460 100 9460 400 {}
N 9500 130 9500 540 {}
N 9720 100 9720 540 {}
N 9760 130 9760 380 {}
N 9980 100 9980 540 {}
N 10020 130 10020 400 {}
N 10240 100 10240 380 {}
N 10280 130 10280 560 {}
N 9460 780 9450 780 {}
N 9450 780 9450 400 {}
N 9500 750 9510 750 {}
N 9510 750 9510 540 {}
N 9720 780 9710 780 {}
N 9710 780 9710 540 {}
N 9760 750 9770 750 {}
N 9770 750 9770 380 {}
N 9980 780 9970 780 {}
N 9970 780 9970 540 {}
N 10020 750 10030 750 {}
N 10030 750 10030 400 {}
N 10240 780 10230 780 {}
N 10230 780 10230 380 {}
N 10280 750 10290 750 {}
N 10290 750 10290 560 {}
N 10580 100 10560 100 {}
N 10560 100 10560 360 {}
N 10580 180 10580 300 {}
N 10620 210 10620 360 {}
N 10580 780 10570 780 {}
N 10570 780 10570 360 {}
N 10620 750 10630 750 {}
N 10630 750 10630 360 {}
N 10840 780 10830 780 {}
N 10830 780 10830 300 {}
N 10880 750 10890 750 {}
N 10890 750 10890 360 {}
N 11180 100 11180 280 {}
N 11220 130 11220 300 {}
N 11440 100 11420 100 {}
N 11420 100 11420 460 {}
N 11440 180 11440 280 {}
N 11480 210 11480 580 {}
N 11700 100 11700 340 {}
N 11740 130 11740 600 {}
N 11960 100 11960 300 {}
N 12000 130 12000 600 {}
N 12220 100 12200 100 {}
N 12200 100 12200 460 {}
N 12220 180 12220 300 {}
N 12260 210 12260 460 {}
N 12480 100 12480 340 {}
N 12520 130 12520 300 {}
N 12740 100 12740 280 {}
N 12780 130 12780 300 {}
N 11180 780 11170 780 {}
N 11170 780 11170 280 {}
N 11220 750 11230 750 {}
N 11230 750 11230 300 {}
N 11440 780 11430 780 {}
N 11430 780 11430 460 {}
N 11480 750 11490 750 {}
N 11490 750 11490 580 {}
N 11700 780 11690 780 {}
N 11690 780 11690 280 {}
N 11740 750 11750 750 {}
N 11750 750 11750 580 {}
N 11960 780 11930 780 {}
N 11930 780 11930 340 {}
N 11960 700 11950 700 {}
N 11950 700 11950 300 {}
N 12000 670 12010 670 {}
N 12010 670 12010 600 {}
N 12220 780 12210 780 {}
N 12210 780 12210 460 {}
N 12260 750 12270 750 {}
N 12270 750 12270 460 {}
N 12480 780 12470 780 {}
N 12470 780 12470 300 {}
N 12520 750 12530 750 {}
N 12530 750 12530 460 {}
N 12740 780 12710 780 {}
N 12710 780 12710 340 {}
N 12740 700 12730 700 {}
N 12730 700 12730 280 {}
N 12780 670 12790 670 {}
N 12790 670 12790 300 {}
N 13080 100 13080 260 {}
N 13120 130 13120 280 {}
N 13340 100 13320 100 {}
N 13320 100 13320 540 {}
N 13340 180 13340 280 {}
N 13380 210 13380 340 {}
N 13600 100 13600 380 {}
N 13640 130 13640 620 {}
N 13860 100 13860 260 {}
N 13900 130 13900 620 {}
N 14120 100 14100 100 {}
N 14100 100 14100 540 {}
N 14120 180 14120 260 {}
N 14160 210 14160 540 {}
N 14380 100 14380 380 {}
N 14420 130 14420 260 {}
N 14640 100 14640 280 {}
N 14680 130 14680 260 {}
N 13080 780 13070 780 {}
N 13070 780 13070 260 {}
N 13120 750 13130 750 {}
N 13130 750 13130 280 {}
N 13340 780 13330 780 {}
N 13330 780 13330 540 {}
N 13380 750 13390 750 {}
N 13390 750 13390 340 {}
N 13600 780 13590 780 {}
N 13590 780 13590 280 {}
N 13640 750 13650 750 {}
N 13650 750 13650 340 {}
N 13860 780 13830 780 {}
N 13830 780 13830 380 {}
N 13860 700 13850 700 {}
N 13850 700 13850 260 {}
N 13900 670 13910 670 {}
N 13910 670 13910 620 {}
N 14120 780 14110 780 {}
N 14110 780 14110 540 {}
N 14160 750 14170 750 {}
N 14170 750 14170 540 {}
N 14380 780 14370 780 {}
N 14370 780 14370 260 {}
N 14420 750 14430 750 {}
N 14430 750 14430 540 {}
N 14640 780 14610 780 {}
N 14610 780 14610 380 {}
N 14640 700 14630 700 {}
N 14630 700 14630 280 {}
N 14680 670 14690 670 {}
N 14690 670 14690 260 {}
N 100 320 2430 320 {}
N 420 340 980 340 {}
N 690 360 2690 360 {}
N 100 300 970 300 {}
N 760 380 1240 380 {}
N 800 400 1020 400 {}
N 1550 300 10830 300 {}
N 1620 380 2100 380 {}
N 1660 400 1880 400 {}
N 1570 340 12710 340 {}
N 2480 320 3290 320 {}
N 2740 360 3810 360 {}
N 3300 380 14610 380 {}
N 3340 320 4450 320 {}
N 3600 400 7530 400 {}
N 4750 320 4840 320 {}
N 4880 360 10570 360 {}
N 5140 320 5990 320 {}
N 5400 420 15100 420 {}
N 5660 440 15100 440 {}
N 6290 320 6380 320 {}
N 6420 460 12210 460 {}
N 6940 320 15100 320 {}
N 7200 480 15100 480 {}
N 7830 400 7920 400 {}
N 7960 500 8440 500 {}
N 8220 400 9070 400 {}
N 8480 520 15100 520 {}
N 8740 500 15100 500 {}
N 9370 400 9460 400 {}
N 9500 540 14110 540 {}
N 10020 400 15100 400 {}
N 10280 560 15100 560 {}
N 10620 360 15100 360 {}
N 100 280 12740 280 {}
N 11220 300 12470 300 {}
N 11480 580 15100 580 {}
N 11740 600 15100 600 {}
N 12260 460 15100 460 {}
N 12520 300 15100 300 {}
N 100 260 14370 260 {}
N 13120 280 14640 280 {}
N 13380 340 15100 340 {}
N 13640 620 15100 620 {}
N 14160 540 15100 540 {}
N 14420 260 15100 260 {}
N 100 0 15100 0 {}
N 100 880 15100 880 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 100 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 180 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 760 140 3 0 {name=l5 sig_type=std_logic lab=holdb_t}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 780 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 780 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 700 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 700 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 760 740 3 0 {name=l10 sig_type=std_logic lab=holdb_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 780 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 100 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 180 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 1620 140 3 0 {name=l15 sig_type=std_logic lab=maskb_t}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 100 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 780 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 700 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1620 740 3 0 {name=l20 sig_type=std_logic lab=maskb_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 780 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 780 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 780 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 100 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 100 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 180 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 180 0 1 {name=l24 lab=vdd}
C {lab_wire.sym} 2480 140 3 0 {name=l25 sig_type=std_logic lab=request2_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 100 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 100 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 780 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 780 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 780 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 780 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 780 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 780 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 100 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 100 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 180 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 180 0 1 {name=l31 lab=vdd}
C {lab_wire.sym} 3340 140 3 0 {name=l32 sig_type=std_logic lab=nor1_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 100 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 100 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 180 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 180 0 1 {name=l34 lab=vdd}
C {lab_wire.sym} 3600 140 3 0 {name=l35 sig_type=std_logic lab=nor2_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 780 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 780 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 780 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 780 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 780 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 780 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 780 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 780 0 1 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 4480 700 1 0 {name=R1a w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4560 700 1 0 {name=R1b w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4640 700 1 0 {name=R1c w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4720 700 1 0 {name=R1d w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4750 780 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 100 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 100 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 100 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 100 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5400 100 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 100 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5660 100 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 780 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 780 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 780 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 780 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 780 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5400 780 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5640 780 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5660 780 0 1 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 6020 700 1 0 {name=R2a w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6100 700 1 0 {name=R2b w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6180 700 1 0 {name=R2c w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6260 700 1 0 {name=R2d w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 6290 780 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 100 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6660 100 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6680 100 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6920 100 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 100 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7180 100 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7200 100 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 780 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 780 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6660 780 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6680 780 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6920 780 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6940 780 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7180 780 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7200 780 0 1 {name=l55 lab=vss}
C {sg13g2_pr/rppd.sym} 7560 700 1 0 {name=R3a w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7640 700 1 0 {name=R3b w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7720 700 1 0 {name=R3c w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7800 700 1 0 {name=R3d w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 7830 780 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7940 100 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7960 100 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 100 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 100 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8460 100 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8480 100 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8720 100 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8740 100 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7940 780 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7960 780 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 780 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 780 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8460 780 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8480 780 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8720 780 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8740 780 0 1 {name=l63 lab=vss}
C {sg13g2_pr/rppd.sym} 9100 700 1 0 {name=R4a w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9180 700 1 0 {name=R4b w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9260 700 1 0 {name=R4c w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9340 700 1 0 {name=R4d w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 9370 780 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9480 100 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9500 100 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9740 100 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9760 100 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 100 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 100 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 10260 100 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10280 100 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9480 780 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9500 780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9740 780 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9760 780 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 780 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 780 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10260 780 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10280 780 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 10600 100 0 0 {name=M65 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10620 100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 10600 180 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10620 180 0 1 {name=l73 lab=vdd}
C {lab_wire.sym} 10620 140 3 0 {name=l74 sig_type=std_logic lab=strobe_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 10600 780 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10620 780 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10860 780 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 780 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 11200 100 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 100 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 11460 100 0 0 {name=M71 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11480 100 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 11460 180 0 0 {name=M72 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11480 180 0 1 {name=l79 lab=vdd}
C {lab_wire.sym} 11480 140 3 0 {name=l80 sig_type=std_logic lab=sin_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 11720 100 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11740 100 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 11980 100 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12000 100 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12240 100 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12260 100 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12240 180 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12260 180 0 1 {name=l84 lab=vdd}
C {lab_wire.sym} 12260 140 3 0 {name=l85 sig_type=std_logic lab=scm_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 12500 100 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12520 100 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 12760 100 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12780 100 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 11200 780 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 780 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11460 780 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11480 780 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11720 780 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11740 780 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11980 780 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12000 780 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11980 700 0 0 {name=M77 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12000 700 0 1 {name=l92 lab=vss}
C {lab_wire.sym} 12000 740 3 0 {name=l93 sig_type=std_logic lab=sinb_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 12240 780 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12260 780 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 12500 780 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12520 780 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 12760 780 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12780 780 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 12760 700 0 0 {name=M85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12780 700 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 12780 740 3 0 {name=l98 sig_type=std_logic lab=scmb_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 13100 100 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13120 100 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 13360 100 0 0 {name=M89 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13380 100 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 13360 180 0 0 {name=M90 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13380 180 0 1 {name=l101 lab=vdd}
C {lab_wire.sym} 13380 140 3 0 {name=l102 sig_type=std_logic lab=dp_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 13620 100 0 0 {name=M93 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13640 100 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 13880 100 0 0 {name=M94 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 13900 100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 14140 100 0 0 {name=M97 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14160 100 0 1 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 14140 180 0 0 {name=M98 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14160 180 0 1 {name=l106 lab=vdd}
C {lab_wire.sym} 14160 140 3 0 {name=l107 sig_type=std_logic lab=dn_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 14400 100 0 0 {name=M101 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14420 100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 14660 100 0 0 {name=M102 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14680 100 0 1 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 13100 780 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13120 780 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 13360 780 0 0 {name=M91 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13380 780 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 13620 780 0 0 {name=M92 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13640 780 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 13880 780 0 0 {name=M96 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13900 780 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 13880 700 0 0 {name=M95 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 13900 700 0 1 {name=l114 lab=vss}
C {lab_wire.sym} 13900 740 3 0 {name=l115 sig_type=std_logic lab=dpb_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 14140 780 0 0 {name=M99 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 14160 780 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 14400 780 0 0 {name=M100 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 14420 780 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 14660 780 0 0 {name=M104 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 14680 780 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 14660 700 0 0 {name=M103 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 14680 700 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 14680 740 3 0 {name=l120 sig_type=std_logic lab=dnb_s}
C {lab_wire.sym} 425 340 0 0 {name=l121 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 695 360 0 0 {name=l122 sig_type=std_logic lab=hold}
C {lab_wire.sym} 765 380 0 0 {name=l123 sig_type=std_logic lab=holdb}
C {lab_wire.sym} 805 400 0 0 {name=l124 sig_type=std_logic lab=holdb_t}
C {lab_wire.sym} 1555 300 0 0 {name=l125 sig_type=std_logic lab=mask}
C {lab_wire.sym} 1625 380 0 0 {name=l126 sig_type=std_logic lab=maskb}
C {lab_wire.sym} 1665 400 0 0 {name=l127 sig_type=std_logic lab=maskb_t}
C {lab_wire.sym} 1575 340 0 0 {name=l128 sig_type=std_logic lab=delayed1}
C {lab_wire.sym} 2485 320 0 0 {name=l129 sig_type=std_logic lab=request2}
C {lab_wire.sym} 2745 360 0 0 {name=l130 sig_type=std_logic lab=request1}
C {lab_wire.sym} 3305 380 0 0 {name=l131 sig_type=std_logic lab=delayed2}
C {lab_wire.sym} 3345 320 0 0 {name=l132 sig_type=std_logic lab=nor1}
C {lab_wire.sym} 3605 400 0 0 {name=l133 sig_type=std_logic lab=nor2}
C {lab_wire.sym} 4755 320 0 0 {name=l134 sig_type=std_logic lab=gap1}
C {lab_wire.sym} 4885 360 0 0 {name=l135 sig_type=std_logic lab=phase1b}
C {lab_wire.sym} 5145 320 0 0 {name=l136 sig_type=std_logic lab=phase1}
C {lab_wire.sym} 6295 320 0 0 {name=l137 sig_type=std_logic lab=delay1}
C {lab_wire.sym} 6425 460 0 0 {name=l138 sig_type=std_logic lab=delayed1b}
C {lab_wire.sym} 7835 400 0 0 {name=l139 sig_type=std_logic lab=gap2}
C {lab_wire.sym} 7965 500 0 0 {name=l140 sig_type=std_logic lab=phase2b}
C {lab_wire.sym} 8225 400 0 0 {name=l141 sig_type=std_logic lab=phase2}
C {lab_wire.sym} 9375 400 0 0 {name=l142 sig_type=std_logic lab=delay2}
C {lab_wire.sym} 9505 540 0 0 {name=l143 sig_type=std_logic lab=delayed2b}
C {lab_wire.sym} 11225 300 0 0 {name=l144 sig_type=std_logic lab=testb}
C {lab_wire.sym} 13125 280 0 0 {name=l145 sig_type=std_logic lab=yb}
C {iopin.sym} 100 0 0 1 {name=pvdd lab=vdd}
C {iopin.sym} 100 880 0 1 {name=pvss lab=vss}
C {ipin.sym} 100 320 0 0 {name=pclk lab=clk}
C {ipin.sym} 100 300 0 0 {name=prst lab=rst}
C {ipin.sym} 100 280 0 0 {name=ptest lab=test}
C {ipin.sym} 100 260 0 0 {name=py lab=y}
C {opin.sym} 15100 420 0 0 {name=pp1 lab=p1}
C {opin.sym} 15100 440 0 0 {name=pp1b lab=p1b}
C {opin.sym} 15100 320 0 0 {name=pp1d lab=p1d}
C {opin.sym} 15100 480 0 0 {name=pp1db lab=p1db}
C {opin.sym} 15100 520 0 0 {name=pp2 lab=p2}
C {opin.sym} 15100 500 0 0 {name=pp2b lab=p2b}
C {opin.sym} 15100 400 0 0 {name=pp2d lab=p2d}
C {opin.sym} 15100 560 0 0 {name=pp2db lab=p2db}
C {opin.sym} 15100 580 0 0 {name=psin lab=sin}
C {opin.sym} 15100 600 0 0 {name=psinb lab=sinb}
C {opin.sym} 15100 460 0 0 {name=pscm lab=scm}
C {opin.sym} 15100 300 0 0 {name=pscmb lab=scmb}
C {opin.sym} 15100 340 0 0 {name=pdp lab=dp}
C {opin.sym} 15100 620 0 0 {name=pdpb lab=dpb}
C {opin.sym} 15100 540 0 0 {name=pdn lab=dn}
C {opin.sym} 15100 260 0 0 {name=pdnb lab=dnb}
C {opin.sym} 15100 360 0 0 {name=pstrobe lab=strobe}
