v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash code commit and DAC element decoder} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=phi1}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=phi1b}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=phi2}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=phi2b}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=cal}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=t2}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=t3}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=b1}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=b2}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=b3}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=b4}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=b5}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=b6}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=b7}
C {devices/ipin.sym} -300 510 0 0 {name=p18 lab=b8}
C {devices/opin.sym} -300 540 0 0 {name=p19 lab=d1_0}
C {devices/opin.sym} -300 570 0 0 {name=p20 lab=d1_1}
C {devices/opin.sym} -300 600 0 0 {name=p21 lab=d1_2}
C {devices/opin.sym} -300 630 0 0 {name=p22 lab=d1_3}
C {devices/opin.sym} -300 660 0 0 {name=p23 lab=d1_4}
C {devices/opin.sym} -300 690 0 0 {name=p24 lab=d1_5}
C {devices/opin.sym} -300 720 0 0 {name=p25 lab=d1_6}
C {devices/opin.sym} -300 750 0 0 {name=p26 lab=d1_7}
C {devices/opin.sym} -300 780 0 0 {name=p27 lab=hi0}
C {devices/opin.sym} -300 810 0 0 {name=p28 lab=hi1}
C {devices/opin.sym} -300 840 0 0 {name=p29 lab=hi2}
C {devices/opin.sym} -300 870 0 0 {name=p30 lab=hi3}
C {devices/opin.sym} -300 900 0 0 {name=p31 lab=hi4}
C {devices/opin.sym} -300 930 0 0 {name=p32 lab=hi5}
C {devices/opin.sym} -300 960 0 0 {name=p33 lab=hi6}
C {devices/opin.sym} -300 990 0 0 {name=p34 lab=hi7}
C {devices/opin.sym} -300 1020 0 0 {name=p35 lab=hi8}
C {devices/opin.sym} -300 1050 0 0 {name=p36 lab=hi9}
C {devices/opin.sym} -300 1080 0 0 {name=p37 lab=hi10}
C {devices/opin.sym} -300 1110 0 0 {name=p38 lab=hi11}
C {devices/opin.sym} -300 1140 0 0 {name=p39 lab=hi12}
C {devices/opin.sym} -300 1170 0 0 {name=p40 lab=hi13}
C {devices/opin.sym} -300 1200 0 0 {name=p41 lab=lo0}
C {devices/opin.sym} -300 1230 0 0 {name=p42 lab=lo1}
C {devices/opin.sym} -300 1260 0 0 {name=p43 lab=lo2}
C {devices/opin.sym} -300 1290 0 0 {name=p44 lab=lo3}
C {devices/opin.sym} -300 1320 0 0 {name=p45 lab=lo4}
C {devices/opin.sym} -300 1350 0 0 {name=p46 lab=lo5}
C {devices/opin.sym} -300 1380 0 0 {name=p47 lab=lo6}
C {devices/opin.sym} -300 1410 0 0 {name=p48 lab=lo7}
C {devices/opin.sym} -300 1440 0 0 {name=p49 lab=lo8}
C {devices/opin.sym} -300 1470 0 0 {name=p50 lab=lo9}
C {devices/opin.sym} -300 1500 0 0 {name=p51 lab=lo10}
C {devices/opin.sym} -300 1530 0 0 {name=p52 lab=lo11}
C {devices/opin.sym} -300 1560 0 0 {name=p53 lab=lo12}
C {devices/opin.sym} -300 1590 0 0 {name=p54 lab=lo13}
T {mode and sequence latches, open in phi1} 0 -40 0 0 0.35 0.35 {}
C {latch_1.sym} 250 70 0 0 {name=XLCAL}
C {devices/lab_pin.sym} 250 10 0 0 {name=l_XLCAL_vdd lab=vdd}
C {devices/lab_pin.sym} 250 130 0 0 {name=l_XLCAL_vss lab=vss}
C {devices/lab_pin.sym} 190 50 0 0 {name=l_XLCAL_d lab=cal}
C {devices/lab_pin.sym} 190 70 0 0 {name=l_XLCAL_en lab=phi1}
C {devices/lab_pin.sym} 190 90 0 0 {name=l_XLCAL_enb lab=phi1b}
C {devices/lab_pin.sym} 310 50 2 0 {name=l_XLCAL_q lab=cal_l}
C {devices/lab_pin.sym} 310 90 2 0 {name=l_XLCAL_qb lab=cal_n}
C {latch_1.sym} 570 70 0 0 {name=XLT1}
C {devices/lab_pin.sym} 570 10 0 0 {name=l_XLT1_vdd lab=vdd}
C {devices/lab_pin.sym} 570 130 0 0 {name=l_XLT1_vss lab=vss}
C {devices/lab_pin.sym} 510 50 0 0 {name=l_XLT1_d lab=t1}
C {devices/lab_pin.sym} 510 70 0 0 {name=l_XLT1_en lab=phi1}
C {devices/lab_pin.sym} 510 90 0 0 {name=l_XLT1_enb lab=phi1b}
C {devices/lab_pin.sym} 630 50 2 0 {name=l_XLT1_q lab=t1_l}
C {devices/lab_pin.sym} 630 90 2 0 {name=l_XLT1_qb lab=t1_n}
C {latch_1.sym} 890 70 0 0 {name=XLT2}
C {devices/lab_pin.sym} 890 10 0 0 {name=l_XLT2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 130 0 0 {name=l_XLT2_vss lab=vss}
C {devices/lab_pin.sym} 830 50 0 0 {name=l_XLT2_d lab=t2}
C {devices/lab_pin.sym} 830 70 0 0 {name=l_XLT2_en lab=phi1}
C {devices/lab_pin.sym} 830 90 0 0 {name=l_XLT2_enb lab=phi1b}
C {devices/lab_pin.sym} 950 50 2 0 {name=l_XLT2_q lab=t2_l}
C {devices/lab_pin.sym} 950 90 2 0 {name=l_XLT2_qb lab=t2_n}
C {latch_1.sym} 250 330 0 0 {name=XLT3}
C {devices/lab_pin.sym} 250 270 0 0 {name=l_XLT3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 390 0 0 {name=l_XLT3_vss lab=vss}
C {devices/lab_pin.sym} 190 310 0 0 {name=l_XLT3_d lab=t3}
C {devices/lab_pin.sym} 190 330 0 0 {name=l_XLT3_en lab=phi1}
C {devices/lab_pin.sym} 190 350 0 0 {name=l_XLT3_enb lab=phi1b}
C {devices/lab_pin.sym} 310 310 2 0 {name=l_XLT3_q lab=t3_l}
C {devices/lab_pin.sym} 310 350 2 0 {name=l_XLT3_qb lab=t3_n}
T {forced mid code in calibration, inverted} 0 570 0 0 0.35 0.35 {}
C {nor2_1.sym} 250 680 0 0 {name=XF1}
C {devices/lab_pin.sym} 250 630 0 0 {name=l_XF1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 730 0 0 {name=l_XF1_vss lab=vss}
C {devices/lab_pin.sym} 190 660 0 0 {name=l_XF1_a lab=b1}
C {devices/lab_pin.sym} 190 700 0 0 {name=l_XF1_b lab=cal_l}
C {devices/lab_pin.sym} 310 680 2 0 {name=l_XF1_y lab=f1_n}
C {nor2_1.sym} 570 680 0 0 {name=XF2}
C {devices/lab_pin.sym} 570 630 0 0 {name=l_XF2_vdd lab=vdd}
C {devices/lab_pin.sym} 570 730 0 0 {name=l_XF2_vss lab=vss}
C {devices/lab_pin.sym} 510 660 0 0 {name=l_XF2_a lab=b2}
C {devices/lab_pin.sym} 510 700 0 0 {name=l_XF2_b lab=cal_l}
C {devices/lab_pin.sym} 630 680 2 0 {name=l_XF2_y lab=f2_n}
C {nor2_1.sym} 890 680 0 0 {name=XF3}
C {devices/lab_pin.sym} 890 630 0 0 {name=l_XF3_vdd lab=vdd}
C {devices/lab_pin.sym} 890 730 0 0 {name=l_XF3_vss lab=vss}
C {devices/lab_pin.sym} 830 660 0 0 {name=l_XF3_a lab=b3}
C {devices/lab_pin.sym} 830 700 0 0 {name=l_XF3_b lab=cal_l}
C {devices/lab_pin.sym} 950 680 2 0 {name=l_XF3_y lab=f3_n}
C {nor2_1.sym} 250 940 0 0 {name=XF4}
C {devices/lab_pin.sym} 250 890 0 0 {name=l_XF4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 990 0 0 {name=l_XF4_vss lab=vss}
C {devices/lab_pin.sym} 190 920 0 0 {name=l_XF4_a lab=b4}
C {devices/lab_pin.sym} 190 960 0 0 {name=l_XF4_b lab=cal_l}
C {devices/lab_pin.sym} 310 940 2 0 {name=l_XF4_y lab=f4_n}
C {nand2_1.sym} 570 940 0 0 {name=XF5}
C {devices/lab_pin.sym} 570 890 0 0 {name=l_XF5_vdd lab=vdd}
C {devices/lab_pin.sym} 570 990 0 0 {name=l_XF5_vss lab=vss}
C {devices/lab_pin.sym} 510 920 0 0 {name=l_XF5_a lab=b5}
C {devices/lab_pin.sym} 510 960 0 0 {name=l_XF5_b lab=cal_n}
C {devices/lab_pin.sym} 630 940 2 0 {name=l_XF5_y lab=f5_n}
C {nand2_1.sym} 890 940 0 0 {name=XF6}
C {devices/lab_pin.sym} 890 890 0 0 {name=l_XF6_vdd lab=vdd}
C {devices/lab_pin.sym} 890 990 0 0 {name=l_XF6_vss lab=vss}
C {devices/lab_pin.sym} 830 920 0 0 {name=l_XF6_a lab=b6}
C {devices/lab_pin.sym} 830 960 0 0 {name=l_XF6_b lab=cal_n}
C {devices/lab_pin.sym} 950 940 2 0 {name=l_XF6_y lab=f6_n}
C {nand2_1.sym} 250 1200 0 0 {name=XF7}
C {devices/lab_pin.sym} 250 1150 0 0 {name=l_XF7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 1250 0 0 {name=l_XF7_vss lab=vss}
C {devices/lab_pin.sym} 190 1180 0 0 {name=l_XF7_a lab=b7}
C {devices/lab_pin.sym} 190 1220 0 0 {name=l_XF7_b lab=cal_n}
C {devices/lab_pin.sym} 310 1200 2 0 {name=l_XF7_y lab=f7_n}
C {nand2_1.sym} 570 1200 0 0 {name=XF8}
C {devices/lab_pin.sym} 570 1150 0 0 {name=l_XF8_vdd lab=vdd}
C {devices/lab_pin.sym} 570 1250 0 0 {name=l_XF8_vss lab=vss}
C {devices/lab_pin.sym} 510 1180 0 0 {name=l_XF8_a lab=b8}
C {devices/lab_pin.sym} 510 1220 0 0 {name=l_XF8_b lab=cal_n}
C {devices/lab_pin.sym} 630 1200 2 0 {name=l_XF8_y lab=f8_n}
T {sequence units of groups 4 and 5} 0 1450 0 0 0.35 0.35 {}
C {nand2_1.sym} 250 1560 0 0 {name=XS1}
C {devices/lab_pin.sym} 250 1510 0 0 {name=l_XS1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 1610 0 0 {name=l_XS1_vss lab=vss}
C {devices/lab_pin.sym} 190 1540 0 0 {name=l_XS1_a lab=cal_l}
C {devices/lab_pin.sym} 190 1580 0 0 {name=l_XS1_b lab=t1_l}
C {devices/lab_pin.sym} 310 1560 2 0 {name=l_XS1_y lab=s1_n}
C {nand2_1.sym} 570 1560 0 0 {name=XS2}
C {devices/lab_pin.sym} 570 1510 0 0 {name=l_XS2_vdd lab=vdd}
C {devices/lab_pin.sym} 570 1610 0 0 {name=l_XS2_vss lab=vss}
C {devices/lab_pin.sym} 510 1540 0 0 {name=l_XS2_a lab=cal_l}
C {devices/lab_pin.sym} 510 1580 0 0 {name=l_XS2_b lab=t2_l}
C {devices/lab_pin.sym} 630 1560 2 0 {name=l_XS2_y lab=s2_n}
C {nand2_1.sym} 890 1560 0 0 {name=XS3}
C {devices/lab_pin.sym} 890 1510 0 0 {name=l_XS3_vdd lab=vdd}
C {devices/lab_pin.sym} 890 1610 0 0 {name=l_XS3_vss lab=vss}
C {devices/lab_pin.sym} 830 1540 0 0 {name=l_XS3_a lab=cal_l}
C {devices/lab_pin.sym} 830 1580 0 0 {name=l_XS3_b lab=t3_l}
C {devices/lab_pin.sym} 950 1560 2 0 {name=l_XS3_y lab=s3_n}
C {nand2_1.sym} 250 1820 0 0 {name=XG4}
C {devices/lab_pin.sym} 250 1770 0 0 {name=l_XG4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 1870 0 0 {name=l_XG4_vss lab=vss}
C {devices/lab_pin.sym} 190 1800 0 0 {name=l_XG4_a lab=b4}
C {devices/lab_pin.sym} 190 1840 0 0 {name=l_XG4_b lab=cal_n}
C {devices/lab_pin.sym} 310 1820 2 0 {name=l_XG4_y lab=b4_n}
C {nand2_1.sym} 570 1820 0 0 {name=XU41}
C {devices/lab_pin.sym} 570 1770 0 0 {name=l_XU41_vdd lab=vdd}
C {devices/lab_pin.sym} 570 1870 0 0 {name=l_XU41_vss lab=vss}
C {devices/lab_pin.sym} 510 1800 0 0 {name=l_XU41_a lab=s1_n}
C {devices/lab_pin.sym} 510 1840 0 0 {name=l_XU41_b lab=b4_n}
C {devices/lab_pin.sym} 630 1820 2 0 {name=l_XU41_y lab=u41}
C {nand2_1.sym} 890 1820 0 0 {name=XU42}
C {devices/lab_pin.sym} 890 1770 0 0 {name=l_XU42_vdd lab=vdd}
C {devices/lab_pin.sym} 890 1870 0 0 {name=l_XU42_vss lab=vss}
C {devices/lab_pin.sym} 830 1800 0 0 {name=l_XU42_a lab=s2_n}
C {devices/lab_pin.sym} 830 1840 0 0 {name=l_XU42_b lab=b4_n}
C {devices/lab_pin.sym} 950 1820 2 0 {name=l_XU42_y lab=u42}
C {nand2_1.sym} 250 2080 0 0 {name=XU43}
C {devices/lab_pin.sym} 250 2030 0 0 {name=l_XU43_vdd lab=vdd}
C {devices/lab_pin.sym} 250 2130 0 0 {name=l_XU43_vss lab=vss}
C {devices/lab_pin.sym} 190 2060 0 0 {name=l_XU43_a lab=s3_n}
C {devices/lab_pin.sym} 190 2100 0 0 {name=l_XU43_b lab=b4_n}
C {devices/lab_pin.sym} 310 2080 2 0 {name=l_XU43_y lab=u43}
C {nand2_1.sym} 570 2080 0 0 {name=XU51}
C {devices/lab_pin.sym} 570 2030 0 0 {name=l_XU51_vdd lab=vdd}
C {devices/lab_pin.sym} 570 2130 0 0 {name=l_XU51_vss lab=vss}
C {devices/lab_pin.sym} 510 2060 0 0 {name=l_XU51_a lab=s1_n}
C {devices/lab_pin.sym} 510 2100 0 0 {name=l_XU51_b lab=f5_n}
C {devices/lab_pin.sym} 630 2080 2 0 {name=l_XU51_y lab=u51}
C {nand2_1.sym} 890 2080 0 0 {name=XU52}
C {devices/lab_pin.sym} 890 2030 0 0 {name=l_XU52_vdd lab=vdd}
C {devices/lab_pin.sym} 890 2130 0 0 {name=l_XU52_vss lab=vss}
C {devices/lab_pin.sym} 830 2060 0 0 {name=l_XU52_a lab=s2_n}
C {devices/lab_pin.sym} 830 2100 0 0 {name=l_XU52_b lab=f5_n}
C {devices/lab_pin.sym} 950 2080 2 0 {name=l_XU52_y lab=u52}
C {nand2_1.sym} 250 2350 0 0 {name=XU53}
C {devices/lab_pin.sym} 250 2300 0 0 {name=l_XU53_vdd lab=vdd}
C {devices/lab_pin.sym} 250 2400 0 0 {name=l_XU53_vss lab=vss}
C {devices/lab_pin.sym} 190 2330 0 0 {name=l_XU53_a lab=s3_n}
C {devices/lab_pin.sym} 190 2370 0 0 {name=l_XU53_b lab=f5_n}
C {devices/lab_pin.sym} 310 2350 2 0 {name=l_XU53_y lab=u53}
T {commit latches, closed from phi2 rise} 0 2600 0 0 0.35 0.35 {}
T {Elements fed by the inverted forced code have q and qb swapped at the output gates.} 700 2600 0 0 0.2 0.2 {}
C {latch_1.sym} 250 2710 0 0 {name=XLE0}
C {devices/lab_pin.sym} 250 2650 0 0 {name=l_XLE0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 2770 0 0 {name=l_XLE0_vss lab=vss}
C {devices/lab_pin.sym} 190 2690 0 0 {name=l_XLE0_d lab=f1_n}
C {devices/lab_pin.sym} 190 2710 0 0 {name=l_XLE0_en lab=phi2b}
C {devices/lab_pin.sym} 190 2730 0 0 {name=l_XLE0_enb lab=phi2}
C {devices/lab_pin.sym} 310 2690 2 0 {name=l_XLE0_q lab=e0_q}
C {devices/lab_pin.sym} 310 2730 2 0 {name=l_XLE0_qb lab=e0_qb}
C {latch_1.sym} 570 2710 0 0 {name=XLE1}
C {devices/lab_pin.sym} 570 2650 0 0 {name=l_XLE1_vdd lab=vdd}
C {devices/lab_pin.sym} 570 2770 0 0 {name=l_XLE1_vss lab=vss}
C {devices/lab_pin.sym} 510 2690 0 0 {name=l_XLE1_d lab=f2_n}
C {devices/lab_pin.sym} 510 2710 0 0 {name=l_XLE1_en lab=phi2b}
C {devices/lab_pin.sym} 510 2730 0 0 {name=l_XLE1_enb lab=phi2}
C {devices/lab_pin.sym} 630 2690 2 0 {name=l_XLE1_q lab=e1_q}
C {devices/lab_pin.sym} 630 2730 2 0 {name=l_XLE1_qb lab=e1_qb}
C {latch_1.sym} 890 2710 0 0 {name=XLE2}
C {devices/lab_pin.sym} 890 2650 0 0 {name=l_XLE2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 2770 0 0 {name=l_XLE2_vss lab=vss}
C {devices/lab_pin.sym} 830 2690 0 0 {name=l_XLE2_d lab=f3_n}
C {devices/lab_pin.sym} 830 2710 0 0 {name=l_XLE2_en lab=phi2b}
C {devices/lab_pin.sym} 830 2730 0 0 {name=l_XLE2_enb lab=phi2}
C {devices/lab_pin.sym} 950 2690 2 0 {name=l_XLE2_q lab=e2_q}
C {devices/lab_pin.sym} 950 2730 2 0 {name=l_XLE2_qb lab=e2_qb}
C {latch_1.sym} 250 2970 0 0 {name=XLE3}
C {devices/lab_pin.sym} 250 2910 0 0 {name=l_XLE3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3030 0 0 {name=l_XLE3_vss lab=vss}
C {devices/lab_pin.sym} 190 2950 0 0 {name=l_XLE3_d lab=u41}
C {devices/lab_pin.sym} 190 2970 0 0 {name=l_XLE3_en lab=phi2b}
C {devices/lab_pin.sym} 190 2990 0 0 {name=l_XLE3_enb lab=phi2}
C {devices/lab_pin.sym} 310 2950 2 0 {name=l_XLE3_q lab=e3_q}
C {devices/lab_pin.sym} 310 2990 2 0 {name=l_XLE3_qb lab=e3_qb}
C {latch_1.sym} 570 2970 0 0 {name=XLE4}
C {devices/lab_pin.sym} 570 2910 0 0 {name=l_XLE4_vdd lab=vdd}
C {devices/lab_pin.sym} 570 3030 0 0 {name=l_XLE4_vss lab=vss}
C {devices/lab_pin.sym} 510 2950 0 0 {name=l_XLE4_d lab=u42}
C {devices/lab_pin.sym} 510 2970 0 0 {name=l_XLE4_en lab=phi2b}
C {devices/lab_pin.sym} 510 2990 0 0 {name=l_XLE4_enb lab=phi2}
C {devices/lab_pin.sym} 630 2950 2 0 {name=l_XLE4_q lab=e4_q}
C {devices/lab_pin.sym} 630 2990 2 0 {name=l_XLE4_qb lab=e4_qb}
C {latch_1.sym} 890 2970 0 0 {name=XLE5}
C {devices/lab_pin.sym} 890 2910 0 0 {name=l_XLE5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3030 0 0 {name=l_XLE5_vss lab=vss}
C {devices/lab_pin.sym} 830 2950 0 0 {name=l_XLE5_d lab=u43}
C {devices/lab_pin.sym} 830 2970 0 0 {name=l_XLE5_en lab=phi2b}
C {devices/lab_pin.sym} 830 2990 0 0 {name=l_XLE5_enb lab=phi2}
C {devices/lab_pin.sym} 950 2950 2 0 {name=l_XLE5_q lab=e5_q}
C {devices/lab_pin.sym} 950 2990 2 0 {name=l_XLE5_qb lab=e5_qb}
C {latch_1.sym} 250 3240 0 0 {name=XLE6}
C {devices/lab_pin.sym} 250 3180 0 0 {name=l_XLE6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3300 0 0 {name=l_XLE6_vss lab=vss}
C {devices/lab_pin.sym} 190 3220 0 0 {name=l_XLE6_d lab=f4_n}
C {devices/lab_pin.sym} 190 3240 0 0 {name=l_XLE6_en lab=phi2b}
C {devices/lab_pin.sym} 190 3260 0 0 {name=l_XLE6_enb lab=phi2}
C {devices/lab_pin.sym} 310 3220 2 0 {name=l_XLE6_q lab=e6_q}
C {devices/lab_pin.sym} 310 3260 2 0 {name=l_XLE6_qb lab=e6_qb}
C {latch_1.sym} 570 3240 0 0 {name=XLE7}
C {devices/lab_pin.sym} 570 3180 0 0 {name=l_XLE7_vdd lab=vdd}
C {devices/lab_pin.sym} 570 3300 0 0 {name=l_XLE7_vss lab=vss}
C {devices/lab_pin.sym} 510 3220 0 0 {name=l_XLE7_d lab=u51}
C {devices/lab_pin.sym} 510 3240 0 0 {name=l_XLE7_en lab=phi2b}
C {devices/lab_pin.sym} 510 3260 0 0 {name=l_XLE7_enb lab=phi2}
C {devices/lab_pin.sym} 630 3220 2 0 {name=l_XLE7_q lab=e7_q}
C {devices/lab_pin.sym} 630 3260 2 0 {name=l_XLE7_qb lab=e7_qb}
C {latch_1.sym} 890 3240 0 0 {name=XLE8}
C {devices/lab_pin.sym} 890 3180 0 0 {name=l_XLE8_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3300 0 0 {name=l_XLE8_vss lab=vss}
C {devices/lab_pin.sym} 830 3220 0 0 {name=l_XLE8_d lab=u52}
C {devices/lab_pin.sym} 830 3240 0 0 {name=l_XLE8_en lab=phi2b}
C {devices/lab_pin.sym} 830 3260 0 0 {name=l_XLE8_enb lab=phi2}
C {devices/lab_pin.sym} 950 3220 2 0 {name=l_XLE8_q lab=e8_q}
C {devices/lab_pin.sym} 950 3260 2 0 {name=l_XLE8_qb lab=e8_qb}
C {latch_1.sym} 250 3500 0 0 {name=XLE9}
C {devices/lab_pin.sym} 250 3440 0 0 {name=l_XLE9_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3560 0 0 {name=l_XLE9_vss lab=vss}
C {devices/lab_pin.sym} 190 3480 0 0 {name=l_XLE9_d lab=u53}
C {devices/lab_pin.sym} 190 3500 0 0 {name=l_XLE9_en lab=phi2b}
C {devices/lab_pin.sym} 190 3520 0 0 {name=l_XLE9_enb lab=phi2}
C {devices/lab_pin.sym} 310 3480 2 0 {name=l_XLE9_q lab=e9_q}
C {devices/lab_pin.sym} 310 3520 2 0 {name=l_XLE9_qb lab=e9_qb}
C {latch_1.sym} 570 3500 0 0 {name=XLE10}
C {devices/lab_pin.sym} 570 3440 0 0 {name=l_XLE10_vdd lab=vdd}
C {devices/lab_pin.sym} 570 3560 0 0 {name=l_XLE10_vss lab=vss}
C {devices/lab_pin.sym} 510 3480 0 0 {name=l_XLE10_d lab=f5_n}
C {devices/lab_pin.sym} 510 3500 0 0 {name=l_XLE10_en lab=phi2b}
C {devices/lab_pin.sym} 510 3520 0 0 {name=l_XLE10_enb lab=phi2}
C {devices/lab_pin.sym} 630 3480 2 0 {name=l_XLE10_q lab=e10_q}
C {devices/lab_pin.sym} 630 3520 2 0 {name=l_XLE10_qb lab=e10_qb}
C {latch_1.sym} 890 3500 0 0 {name=XLE11}
C {devices/lab_pin.sym} 890 3440 0 0 {name=l_XLE11_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3560 0 0 {name=l_XLE11_vss lab=vss}
C {devices/lab_pin.sym} 830 3480 0 0 {name=l_XLE11_d lab=f6_n}
C {devices/lab_pin.sym} 830 3500 0 0 {name=l_XLE11_en lab=phi2b}
C {devices/lab_pin.sym} 830 3520 0 0 {name=l_XLE11_enb lab=phi2}
C {devices/lab_pin.sym} 950 3480 2 0 {name=l_XLE11_q lab=e11_q}
C {devices/lab_pin.sym} 950 3520 2 0 {name=l_XLE11_qb lab=e11_qb}
C {latch_1.sym} 250 3760 0 0 {name=XLE12}
C {devices/lab_pin.sym} 250 3700 0 0 {name=l_XLE12_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3820 0 0 {name=l_XLE12_vss lab=vss}
C {devices/lab_pin.sym} 190 3740 0 0 {name=l_XLE12_d lab=f7_n}
C {devices/lab_pin.sym} 190 3760 0 0 {name=l_XLE12_en lab=phi2b}
C {devices/lab_pin.sym} 190 3780 0 0 {name=l_XLE12_enb lab=phi2}
C {devices/lab_pin.sym} 310 3740 2 0 {name=l_XLE12_q lab=e12_q}
C {devices/lab_pin.sym} 310 3780 2 0 {name=l_XLE12_qb lab=e12_qb}
C {latch_1.sym} 570 3760 0 0 {name=XLE13}
C {devices/lab_pin.sym} 570 3700 0 0 {name=l_XLE13_vdd lab=vdd}
C {devices/lab_pin.sym} 570 3820 0 0 {name=l_XLE13_vss lab=vss}
C {devices/lab_pin.sym} 510 3740 0 0 {name=l_XLE13_d lab=f8_n}
C {devices/lab_pin.sym} 510 3760 0 0 {name=l_XLE13_en lab=phi2b}
C {devices/lab_pin.sym} 510 3780 0 0 {name=l_XLE13_enb lab=phi2}
C {devices/lab_pin.sym} 630 3740 2 0 {name=l_XLE13_q lab=e13_q}
C {devices/lab_pin.sym} 630 3780 2 0 {name=l_XLE13_qb lab=e13_qb}
T {element drives, both low outside phi2} 0 4000 0 0 0.35 0.35 {}
C {nor2_1.sym} 250 4110 0 0 {name=XH0}
C {devices/lab_pin.sym} 250 4060 0 0 {name=l_XH0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4160 0 0 {name=l_XH0_vss lab=vss}
C {devices/lab_pin.sym} 190 4090 0 0 {name=l_XH0_a lab=phi2b}
C {devices/lab_pin.sym} 190 4130 0 0 {name=l_XH0_b lab=e0_q}
C {devices/lab_pin.sym} 310 4110 2 0 {name=l_XH0_y lab=hi0}
C {nor2_1.sym} 570 4110 0 0 {name=XO0}
C {devices/lab_pin.sym} 570 4060 0 0 {name=l_XO0_vdd lab=vdd}
C {devices/lab_pin.sym} 570 4160 0 0 {name=l_XO0_vss lab=vss}
C {devices/lab_pin.sym} 510 4090 0 0 {name=l_XO0_a lab=phi2b}
C {devices/lab_pin.sym} 510 4130 0 0 {name=l_XO0_b lab=e0_qb}
C {devices/lab_pin.sym} 630 4110 2 0 {name=l_XO0_y lab=lo0}
C {nor2_1.sym} 890 4110 0 0 {name=XH1}
C {devices/lab_pin.sym} 890 4060 0 0 {name=l_XH1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4160 0 0 {name=l_XH1_vss lab=vss}
C {devices/lab_pin.sym} 830 4090 0 0 {name=l_XH1_a lab=phi2b}
C {devices/lab_pin.sym} 830 4130 0 0 {name=l_XH1_b lab=e1_q}
C {devices/lab_pin.sym} 950 4110 2 0 {name=l_XH1_y lab=hi1}
C {nor2_1.sym} 250 4370 0 0 {name=XO1}
C {devices/lab_pin.sym} 250 4320 0 0 {name=l_XO1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4420 0 0 {name=l_XO1_vss lab=vss}
C {devices/lab_pin.sym} 190 4350 0 0 {name=l_XO1_a lab=phi2b}
C {devices/lab_pin.sym} 190 4390 0 0 {name=l_XO1_b lab=e1_qb}
C {devices/lab_pin.sym} 310 4370 2 0 {name=l_XO1_y lab=lo1}
C {nor2_1.sym} 570 4370 0 0 {name=XH2}
C {devices/lab_pin.sym} 570 4320 0 0 {name=l_XH2_vdd lab=vdd}
C {devices/lab_pin.sym} 570 4420 0 0 {name=l_XH2_vss lab=vss}
C {devices/lab_pin.sym} 510 4350 0 0 {name=l_XH2_a lab=phi2b}
C {devices/lab_pin.sym} 510 4390 0 0 {name=l_XH2_b lab=e2_q}
C {devices/lab_pin.sym} 630 4370 2 0 {name=l_XH2_y lab=hi2}
C {nor2_1.sym} 890 4370 0 0 {name=XO2}
C {devices/lab_pin.sym} 890 4320 0 0 {name=l_XO2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4420 0 0 {name=l_XO2_vss lab=vss}
C {devices/lab_pin.sym} 830 4350 0 0 {name=l_XO2_a lab=phi2b}
C {devices/lab_pin.sym} 830 4390 0 0 {name=l_XO2_b lab=e2_qb}
C {devices/lab_pin.sym} 950 4370 2 0 {name=l_XO2_y lab=lo2}
C {nor2_1.sym} 250 4640 0 0 {name=XH3}
C {devices/lab_pin.sym} 250 4590 0 0 {name=l_XH3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4690 0 0 {name=l_XH3_vss lab=vss}
C {devices/lab_pin.sym} 190 4620 0 0 {name=l_XH3_a lab=phi2b}
C {devices/lab_pin.sym} 190 4660 0 0 {name=l_XH3_b lab=e3_qb}
C {devices/lab_pin.sym} 310 4640 2 0 {name=l_XH3_y lab=hi3}
C {nor2_1.sym} 570 4640 0 0 {name=XO3}
C {devices/lab_pin.sym} 570 4590 0 0 {name=l_XO3_vdd lab=vdd}
C {devices/lab_pin.sym} 570 4690 0 0 {name=l_XO3_vss lab=vss}
C {devices/lab_pin.sym} 510 4620 0 0 {name=l_XO3_a lab=phi2b}
C {devices/lab_pin.sym} 510 4660 0 0 {name=l_XO3_b lab=e3_q}
C {devices/lab_pin.sym} 630 4640 2 0 {name=l_XO3_y lab=lo3}
C {nor2_1.sym} 890 4640 0 0 {name=XH4}
C {devices/lab_pin.sym} 890 4590 0 0 {name=l_XH4_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4690 0 0 {name=l_XH4_vss lab=vss}
C {devices/lab_pin.sym} 830 4620 0 0 {name=l_XH4_a lab=phi2b}
C {devices/lab_pin.sym} 830 4660 0 0 {name=l_XH4_b lab=e4_qb}
C {devices/lab_pin.sym} 950 4640 2 0 {name=l_XH4_y lab=hi4}
C {nor2_1.sym} 250 4900 0 0 {name=XO4}
C {devices/lab_pin.sym} 250 4850 0 0 {name=l_XO4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4950 0 0 {name=l_XO4_vss lab=vss}
C {devices/lab_pin.sym} 190 4880 0 0 {name=l_XO4_a lab=phi2b}
C {devices/lab_pin.sym} 190 4920 0 0 {name=l_XO4_b lab=e4_q}
C {devices/lab_pin.sym} 310 4900 2 0 {name=l_XO4_y lab=lo4}
C {nor2_1.sym} 570 4900 0 0 {name=XH5}
C {devices/lab_pin.sym} 570 4850 0 0 {name=l_XH5_vdd lab=vdd}
C {devices/lab_pin.sym} 570 4950 0 0 {name=l_XH5_vss lab=vss}
C {devices/lab_pin.sym} 510 4880 0 0 {name=l_XH5_a lab=phi2b}
C {devices/lab_pin.sym} 510 4920 0 0 {name=l_XH5_b lab=e5_qb}
C {devices/lab_pin.sym} 630 4900 2 0 {name=l_XH5_y lab=hi5}
C {nor2_1.sym} 890 4900 0 0 {name=XO5}
C {devices/lab_pin.sym} 890 4850 0 0 {name=l_XO5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4950 0 0 {name=l_XO5_vss lab=vss}
C {devices/lab_pin.sym} 830 4880 0 0 {name=l_XO5_a lab=phi2b}
C {devices/lab_pin.sym} 830 4920 0 0 {name=l_XO5_b lab=e5_q}
C {devices/lab_pin.sym} 950 4900 2 0 {name=l_XO5_y lab=lo5}
C {nor2_1.sym} 250 5160 0 0 {name=XH6}
C {devices/lab_pin.sym} 250 5110 0 0 {name=l_XH6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5210 0 0 {name=l_XH6_vss lab=vss}
C {devices/lab_pin.sym} 190 5140 0 0 {name=l_XH6_a lab=phi2b}
C {devices/lab_pin.sym} 190 5180 0 0 {name=l_XH6_b lab=e6_q}
C {devices/lab_pin.sym} 310 5160 2 0 {name=l_XH6_y lab=hi6}
C {nor2_1.sym} 570 5160 0 0 {name=XO6}
C {devices/lab_pin.sym} 570 5110 0 0 {name=l_XO6_vdd lab=vdd}
C {devices/lab_pin.sym} 570 5210 0 0 {name=l_XO6_vss lab=vss}
C {devices/lab_pin.sym} 510 5140 0 0 {name=l_XO6_a lab=phi2b}
C {devices/lab_pin.sym} 510 5180 0 0 {name=l_XO6_b lab=e6_qb}
C {devices/lab_pin.sym} 630 5160 2 0 {name=l_XO6_y lab=lo6}
C {nor2_1.sym} 890 5160 0 0 {name=XH7}
C {devices/lab_pin.sym} 890 5110 0 0 {name=l_XH7_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5210 0 0 {name=l_XH7_vss lab=vss}
C {devices/lab_pin.sym} 830 5140 0 0 {name=l_XH7_a lab=phi2b}
C {devices/lab_pin.sym} 830 5180 0 0 {name=l_XH7_b lab=e7_qb}
C {devices/lab_pin.sym} 950 5160 2 0 {name=l_XH7_y lab=hi7}
C {nor2_1.sym} 250 5430 0 0 {name=XO7}
C {devices/lab_pin.sym} 250 5380 0 0 {name=l_XO7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5480 0 0 {name=l_XO7_vss lab=vss}
C {devices/lab_pin.sym} 190 5410 0 0 {name=l_XO7_a lab=phi2b}
C {devices/lab_pin.sym} 190 5450 0 0 {name=l_XO7_b lab=e7_q}
C {devices/lab_pin.sym} 310 5430 2 0 {name=l_XO7_y lab=lo7}
C {nor2_1.sym} 570 5430 0 0 {name=XH8}
C {devices/lab_pin.sym} 570 5380 0 0 {name=l_XH8_vdd lab=vdd}
C {devices/lab_pin.sym} 570 5480 0 0 {name=l_XH8_vss lab=vss}
C {devices/lab_pin.sym} 510 5410 0 0 {name=l_XH8_a lab=phi2b}
C {devices/lab_pin.sym} 510 5450 0 0 {name=l_XH8_b lab=e8_qb}
C {devices/lab_pin.sym} 630 5430 2 0 {name=l_XH8_y lab=hi8}
C {nor2_1.sym} 890 5430 0 0 {name=XO8}
C {devices/lab_pin.sym} 890 5380 0 0 {name=l_XO8_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5480 0 0 {name=l_XO8_vss lab=vss}
C {devices/lab_pin.sym} 830 5410 0 0 {name=l_XO8_a lab=phi2b}
C {devices/lab_pin.sym} 830 5450 0 0 {name=l_XO8_b lab=e8_q}
C {devices/lab_pin.sym} 950 5430 2 0 {name=l_XO8_y lab=lo8}
C {nor2_1.sym} 250 5690 0 0 {name=XH9}
C {devices/lab_pin.sym} 250 5640 0 0 {name=l_XH9_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5740 0 0 {name=l_XH9_vss lab=vss}
C {devices/lab_pin.sym} 190 5670 0 0 {name=l_XH9_a lab=phi2b}
C {devices/lab_pin.sym} 190 5710 0 0 {name=l_XH9_b lab=e9_qb}
C {devices/lab_pin.sym} 310 5690 2 0 {name=l_XH9_y lab=hi9}
C {nor2_1.sym} 570 5690 0 0 {name=XO9}
C {devices/lab_pin.sym} 570 5640 0 0 {name=l_XO9_vdd lab=vdd}
C {devices/lab_pin.sym} 570 5740 0 0 {name=l_XO9_vss lab=vss}
C {devices/lab_pin.sym} 510 5670 0 0 {name=l_XO9_a lab=phi2b}
C {devices/lab_pin.sym} 510 5710 0 0 {name=l_XO9_b lab=e9_q}
C {devices/lab_pin.sym} 630 5690 2 0 {name=l_XO9_y lab=lo9}
C {nor2_1.sym} 890 5690 0 0 {name=XH10}
C {devices/lab_pin.sym} 890 5640 0 0 {name=l_XH10_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5740 0 0 {name=l_XH10_vss lab=vss}
C {devices/lab_pin.sym} 830 5670 0 0 {name=l_XH10_a lab=phi2b}
C {devices/lab_pin.sym} 830 5710 0 0 {name=l_XH10_b lab=e10_q}
C {devices/lab_pin.sym} 950 5690 2 0 {name=l_XH10_y lab=hi10}
C {nor2_1.sym} 250 5960 0 0 {name=XO10}
C {devices/lab_pin.sym} 250 5910 0 0 {name=l_XO10_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6010 0 0 {name=l_XO10_vss lab=vss}
C {devices/lab_pin.sym} 190 5940 0 0 {name=l_XO10_a lab=phi2b}
C {devices/lab_pin.sym} 190 5980 0 0 {name=l_XO10_b lab=e10_qb}
C {devices/lab_pin.sym} 310 5960 2 0 {name=l_XO10_y lab=lo10}
C {nor2_1.sym} 570 5960 0 0 {name=XH11}
C {devices/lab_pin.sym} 570 5910 0 0 {name=l_XH11_vdd lab=vdd}
C {devices/lab_pin.sym} 570 6010 0 0 {name=l_XH11_vss lab=vss}
C {devices/lab_pin.sym} 510 5940 0 0 {name=l_XH11_a lab=phi2b}
C {devices/lab_pin.sym} 510 5980 0 0 {name=l_XH11_b lab=e11_q}
C {devices/lab_pin.sym} 630 5960 2 0 {name=l_XH11_y lab=hi11}
C {nor2_1.sym} 890 5960 0 0 {name=XO11}
C {devices/lab_pin.sym} 890 5910 0 0 {name=l_XO11_vdd lab=vdd}
C {devices/lab_pin.sym} 890 6010 0 0 {name=l_XO11_vss lab=vss}
C {devices/lab_pin.sym} 830 5940 0 0 {name=l_XO11_a lab=phi2b}
C {devices/lab_pin.sym} 830 5980 0 0 {name=l_XO11_b lab=e11_qb}
C {devices/lab_pin.sym} 950 5960 2 0 {name=l_XO11_y lab=lo11}
C {nor2_1.sym} 250 6220 0 0 {name=XH12}
C {devices/lab_pin.sym} 250 6170 0 0 {name=l_XH12_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6270 0 0 {name=l_XH12_vss lab=vss}
C {devices/lab_pin.sym} 190 6200 0 0 {name=l_XH12_a lab=phi2b}
C {devices/lab_pin.sym} 190 6240 0 0 {name=l_XH12_b lab=e12_q}
C {devices/lab_pin.sym} 310 6220 2 0 {name=l_XH12_y lab=hi12}
C {nor2_1.sym} 570 6220 0 0 {name=XO12}
C {devices/lab_pin.sym} 570 6170 0 0 {name=l_XO12_vdd lab=vdd}
C {devices/lab_pin.sym} 570 6270 0 0 {name=l_XO12_vss lab=vss}
C {devices/lab_pin.sym} 510 6200 0 0 {name=l_XO12_a lab=phi2b}
C {devices/lab_pin.sym} 510 6240 0 0 {name=l_XO12_b lab=e12_qb}
C {devices/lab_pin.sym} 630 6220 2 0 {name=l_XO12_y lab=lo12}
C {nor2_1.sym} 890 6220 0 0 {name=XH13}
C {devices/lab_pin.sym} 890 6170 0 0 {name=l_XH13_vdd lab=vdd}
C {devices/lab_pin.sym} 890 6270 0 0 {name=l_XH13_vss lab=vss}
C {devices/lab_pin.sym} 830 6200 0 0 {name=l_XH13_a lab=phi2b}
C {devices/lab_pin.sym} 830 6240 0 0 {name=l_XH13_b lab=e13_q}
C {devices/lab_pin.sym} 950 6220 2 0 {name=l_XH13_y lab=hi13}
C {nor2_1.sym} 250 6480 0 0 {name=XO13}
C {devices/lab_pin.sym} 250 6430 0 0 {name=l_XO13_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6530 0 0 {name=l_XO13_vss lab=vss}
C {devices/lab_pin.sym} 190 6460 0 0 {name=l_XO13_a lab=phi2b}
C {devices/lab_pin.sym} 190 6500 0 0 {name=l_XO13_b lab=e13_qb}
C {devices/lab_pin.sym} 310 6480 2 0 {name=l_XO13_y lab=lo13}
T {d1 output latches, open in phi2, hold for a whole cycle} 0 6730 0 0 0.35 0.35 {}
C {latch_1.sym} 250 6840 0 0 {name=XLD0}
C {devices/lab_pin.sym} 250 6780 0 0 {name=l_XLD0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6900 0 0 {name=l_XLD0_vss lab=vss}
C {devices/lab_pin.sym} 190 6820 0 0 {name=l_XLD0_d lab=e0_q}
C {devices/lab_pin.sym} 190 6840 0 0 {name=l_XLD0_en lab=phi2}
C {devices/lab_pin.sym} 190 6860 0 0 {name=l_XLD0_enb lab=phi2b}
C {devices/lab_pin.sym} 310 6820 2 0 {name=l_XLD0_q lab=d1_0_n}
C {devices/lab_pin.sym} 310 6860 2 0 {name=l_XLD0_qb lab=d1_0_m}
C {inv_2.sym} 570 6830 0 0 {name=XDB0}
C {devices/lab_pin.sym} 570 6800 0 0 {name=l_XDB0_vdd lab=vdd}
C {devices/lab_pin.sym} 570 6860 0 0 {name=l_XDB0_vss lab=vss}
C {devices/lab_pin.sym} 530 6830 0 0 {name=l_XDB0_a lab=d1_0_n}
C {devices/lab_pin.sym} 610 6830 2 0 {name=l_XDB0_y lab=d1_0}
C {latch_1.sym} 890 6840 0 0 {name=XLD1}
C {devices/lab_pin.sym} 890 6780 0 0 {name=l_XLD1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 6900 0 0 {name=l_XLD1_vss lab=vss}
C {devices/lab_pin.sym} 830 6820 0 0 {name=l_XLD1_d lab=e1_q}
C {devices/lab_pin.sym} 830 6840 0 0 {name=l_XLD1_en lab=phi2}
C {devices/lab_pin.sym} 830 6860 0 0 {name=l_XLD1_enb lab=phi2b}
C {devices/lab_pin.sym} 950 6820 2 0 {name=l_XLD1_q lab=d1_1_n}
C {devices/lab_pin.sym} 950 6860 2 0 {name=l_XLD1_qb lab=d1_1_m}
C {inv_2.sym} 250 7100 0 0 {name=XDB1}
C {devices/lab_pin.sym} 250 7070 0 0 {name=l_XDB1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7130 0 0 {name=l_XDB1_vss lab=vss}
C {devices/lab_pin.sym} 210 7100 0 0 {name=l_XDB1_a lab=d1_1_n}
C {devices/lab_pin.sym} 290 7100 2 0 {name=l_XDB1_y lab=d1_1}
C {latch_1.sym} 570 7110 0 0 {name=XLD2}
C {devices/lab_pin.sym} 570 7050 0 0 {name=l_XLD2_vdd lab=vdd}
C {devices/lab_pin.sym} 570 7170 0 0 {name=l_XLD2_vss lab=vss}
C {devices/lab_pin.sym} 510 7090 0 0 {name=l_XLD2_d lab=e2_q}
C {devices/lab_pin.sym} 510 7110 0 0 {name=l_XLD2_en lab=phi2}
C {devices/lab_pin.sym} 510 7130 0 0 {name=l_XLD2_enb lab=phi2b}
C {devices/lab_pin.sym} 630 7090 2 0 {name=l_XLD2_q lab=d1_2_n}
C {devices/lab_pin.sym} 630 7130 2 0 {name=l_XLD2_qb lab=d1_2_m}
C {inv_2.sym} 890 7100 0 0 {name=XDB2}
C {devices/lab_pin.sym} 890 7070 0 0 {name=l_XDB2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7130 0 0 {name=l_XDB2_vss lab=vss}
C {devices/lab_pin.sym} 850 7100 0 0 {name=l_XDB2_a lab=d1_2_n}
C {devices/lab_pin.sym} 930 7100 2 0 {name=l_XDB2_y lab=d1_2}
C {latch_1.sym} 250 7370 0 0 {name=XLD3}
C {devices/lab_pin.sym} 250 7310 0 0 {name=l_XLD3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7430 0 0 {name=l_XLD3_vss lab=vss}
C {devices/lab_pin.sym} 190 7350 0 0 {name=l_XLD3_d lab=e6_q}
C {devices/lab_pin.sym} 190 7370 0 0 {name=l_XLD3_en lab=phi2}
C {devices/lab_pin.sym} 190 7390 0 0 {name=l_XLD3_enb lab=phi2b}
C {devices/lab_pin.sym} 310 7350 2 0 {name=l_XLD3_q lab=d1_3_n}
C {devices/lab_pin.sym} 310 7390 2 0 {name=l_XLD3_qb lab=d1_3_m}
C {inv_2.sym} 570 7360 0 0 {name=XDB3}
C {devices/lab_pin.sym} 570 7330 0 0 {name=l_XDB3_vdd lab=vdd}
C {devices/lab_pin.sym} 570 7390 0 0 {name=l_XDB3_vss lab=vss}
C {devices/lab_pin.sym} 530 7360 0 0 {name=l_XDB3_a lab=d1_3_n}
C {devices/lab_pin.sym} 610 7360 2 0 {name=l_XDB3_y lab=d1_3}
C {latch_1.sym} 890 7370 0 0 {name=XLD4}
C {devices/lab_pin.sym} 890 7310 0 0 {name=l_XLD4_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7430 0 0 {name=l_XLD4_vss lab=vss}
C {devices/lab_pin.sym} 830 7350 0 0 {name=l_XLD4_d lab=e10_q}
C {devices/lab_pin.sym} 830 7370 0 0 {name=l_XLD4_en lab=phi2}
C {devices/lab_pin.sym} 830 7390 0 0 {name=l_XLD4_enb lab=phi2b}
C {devices/lab_pin.sym} 950 7350 2 0 {name=l_XLD4_q lab=d1_4_n}
C {devices/lab_pin.sym} 950 7390 2 0 {name=l_XLD4_qb lab=d1_4_m}
C {inv_2.sym} 250 7620 0 0 {name=XDB4}
C {devices/lab_pin.sym} 250 7590 0 0 {name=l_XDB4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7650 0 0 {name=l_XDB4_vss lab=vss}
C {devices/lab_pin.sym} 210 7620 0 0 {name=l_XDB4_a lab=d1_4_n}
C {devices/lab_pin.sym} 290 7620 2 0 {name=l_XDB4_y lab=d1_4}
C {latch_1.sym} 570 7640 0 0 {name=XLD5}
C {devices/lab_pin.sym} 570 7580 0 0 {name=l_XLD5_vdd lab=vdd}
C {devices/lab_pin.sym} 570 7700 0 0 {name=l_XLD5_vss lab=vss}
C {devices/lab_pin.sym} 510 7620 0 0 {name=l_XLD5_d lab=e11_q}
C {devices/lab_pin.sym} 510 7640 0 0 {name=l_XLD5_en lab=phi2}
C {devices/lab_pin.sym} 510 7660 0 0 {name=l_XLD5_enb lab=phi2b}
C {devices/lab_pin.sym} 630 7620 2 0 {name=l_XLD5_q lab=d1_5_n}
C {devices/lab_pin.sym} 630 7660 2 0 {name=l_XLD5_qb lab=d1_5_m}
C {inv_2.sym} 890 7620 0 0 {name=XDB5}
C {devices/lab_pin.sym} 890 7590 0 0 {name=l_XDB5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7650 0 0 {name=l_XDB5_vss lab=vss}
C {devices/lab_pin.sym} 850 7620 0 0 {name=l_XDB5_a lab=d1_5_n}
C {devices/lab_pin.sym} 930 7620 2 0 {name=l_XDB5_y lab=d1_5}
C {latch_1.sym} 250 7900 0 0 {name=XLD6}
C {devices/lab_pin.sym} 250 7840 0 0 {name=l_XLD6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7960 0 0 {name=l_XLD6_vss lab=vss}
C {devices/lab_pin.sym} 190 7880 0 0 {name=l_XLD6_d lab=e12_q}
C {devices/lab_pin.sym} 190 7900 0 0 {name=l_XLD6_en lab=phi2}
C {devices/lab_pin.sym} 190 7920 0 0 {name=l_XLD6_enb lab=phi2b}
C {devices/lab_pin.sym} 310 7880 2 0 {name=l_XLD6_q lab=d1_6_n}
C {devices/lab_pin.sym} 310 7920 2 0 {name=l_XLD6_qb lab=d1_6_m}
C {inv_2.sym} 570 7890 0 0 {name=XDB6}
C {devices/lab_pin.sym} 570 7860 0 0 {name=l_XDB6_vdd lab=vdd}
C {devices/lab_pin.sym} 570 7920 0 0 {name=l_XDB6_vss lab=vss}
C {devices/lab_pin.sym} 530 7890 0 0 {name=l_XDB6_a lab=d1_6_n}
C {devices/lab_pin.sym} 610 7890 2 0 {name=l_XDB6_y lab=d1_6}
C {latch_1.sym} 890 7900 0 0 {name=XLD7}
C {devices/lab_pin.sym} 890 7840 0 0 {name=l_XLD7_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7960 0 0 {name=l_XLD7_vss lab=vss}
C {devices/lab_pin.sym} 830 7880 0 0 {name=l_XLD7_d lab=e13_q}
C {devices/lab_pin.sym} 830 7900 0 0 {name=l_XLD7_en lab=phi2}
C {devices/lab_pin.sym} 830 7920 0 0 {name=l_XLD7_enb lab=phi2b}
C {devices/lab_pin.sym} 950 7880 2 0 {name=l_XLD7_q lab=d1_7_n}
C {devices/lab_pin.sym} 950 7920 2 0 {name=l_XLD7_qb lab=d1_7_m}
C {inv_2.sym} 250 8150 0 0 {name=XDB7}
C {devices/lab_pin.sym} 250 8120 0 0 {name=l_XDB7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 8180 0 0 {name=l_XDB7_vss lab=vss}
C {devices/lab_pin.sym} 210 8150 0 0 {name=l_XDB7_a lab=d1_7_n}
C {devices/lab_pin.sym} 290 8150 2 0 {name=l_XDB7_y lab=d1_7}
T {wiring of the outputs across the DAC array, 0.2 fF/um (metal3, from the extracted ra)} 1260 -120 0 0 0.3 0.3 {}
T {An element of 8 units (0 to 2, 11 to 13) spreads over the whole 160 x 48 um array, about 200 um of line.} 1260 -80 0 0 0.2 0.2 {}
T {An element of 2 units (3 to 10) sits in one half of it, about 120 um.} 1260 -55 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 30 0 0 {name=CWH0 value=40f m=1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=lw1 lab=hi0}
C {devices/lab_pin.sym} 1300 60 0 0 {name=lw2 lab=vss}
T {CWH0: 200 um} 1340 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 130 0 0 {name=CWH1 value=40f m=1}
C {devices/lab_pin.sym} 1300 100 0 0 {name=lw3 lab=hi1}
C {devices/lab_pin.sym} 1300 160 0 0 {name=lw4 lab=vss}
T {CWH1: 200 um} 1340 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 230 0 0 {name=CWH2 value=40f m=1}
C {devices/lab_pin.sym} 1300 200 0 0 {name=lw5 lab=hi2}
C {devices/lab_pin.sym} 1300 260 0 0 {name=lw6 lab=vss}
T {CWH2: 200 um} 1340 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 330 0 0 {name=CWH3 value=24f m=1}
C {devices/lab_pin.sym} 1300 300 0 0 {name=lw7 lab=hi3}
C {devices/lab_pin.sym} 1300 360 0 0 {name=lw8 lab=vss}
T {CWH3: 120 um} 1340 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 430 0 0 {name=CWH4 value=24f m=1}
C {devices/lab_pin.sym} 1300 400 0 0 {name=lw9 lab=hi4}
C {devices/lab_pin.sym} 1300 460 0 0 {name=lw10 lab=vss}
T {CWH4: 120 um} 1340 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 530 0 0 {name=CWH5 value=24f m=1}
C {devices/lab_pin.sym} 1300 500 0 0 {name=lw11 lab=hi5}
C {devices/lab_pin.sym} 1300 560 0 0 {name=lw12 lab=vss}
T {CWH5: 120 um} 1340 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 630 0 0 {name=CWH6 value=24f m=1}
C {devices/lab_pin.sym} 1300 600 0 0 {name=lw13 lab=hi6}
C {devices/lab_pin.sym} 1300 660 0 0 {name=lw14 lab=vss}
T {CWH6: 120 um} 1340 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 730 0 0 {name=CWH7 value=24f m=1}
C {devices/lab_pin.sym} 1300 700 0 0 {name=lw15 lab=hi7}
C {devices/lab_pin.sym} 1300 760 0 0 {name=lw16 lab=vss}
T {CWH7: 120 um} 1340 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 830 0 0 {name=CWH8 value=24f m=1}
C {devices/lab_pin.sym} 1300 800 0 0 {name=lw17 lab=hi8}
C {devices/lab_pin.sym} 1300 860 0 0 {name=lw18 lab=vss}
T {CWH8: 120 um} 1340 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 930 0 0 {name=CWH9 value=24f m=1}
C {devices/lab_pin.sym} 1300 900 0 0 {name=lw19 lab=hi9}
C {devices/lab_pin.sym} 1300 960 0 0 {name=lw20 lab=vss}
T {CWH9: 120 um} 1340 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1030 0 0 {name=CWH10 value=24f m=1}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=lw21 lab=hi10}
C {devices/lab_pin.sym} 1300 1060 0 0 {name=lw22 lab=vss}
T {CWH10: 120 um} 1340 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1130 0 0 {name=CWH11 value=40f m=1}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=lw23 lab=hi11}
C {devices/lab_pin.sym} 1300 1160 0 0 {name=lw24 lab=vss}
T {CWH11: 200 um} 1340 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1230 0 0 {name=CWH12 value=40f m=1}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=lw25 lab=hi12}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=lw26 lab=vss}
T {CWH12: 200 um} 1340 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1330 0 0 {name=CWH13 value=40f m=1}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=lw27 lab=hi13}
C {devices/lab_pin.sym} 1300 1360 0 0 {name=lw28 lab=vss}
T {CWH13: 200 um} 1340 1320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1430 0 0 {name=CWL0 value=40f m=1}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=lw29 lab=lo0}
C {devices/lab_pin.sym} 1300 1460 0 0 {name=lw30 lab=vss}
T {CWL0: 200 um} 1340 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1530 0 0 {name=CWL1 value=40f m=1}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=lw31 lab=lo1}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=lw32 lab=vss}
T {CWL1: 200 um} 1340 1520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1630 0 0 {name=CWL2 value=40f m=1}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=lw33 lab=lo2}
C {devices/lab_pin.sym} 1300 1660 0 0 {name=lw34 lab=vss}
T {CWL2: 200 um} 1340 1620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1730 0 0 {name=CWL3 value=24f m=1}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=lw35 lab=lo3}
C {devices/lab_pin.sym} 1300 1760 0 0 {name=lw36 lab=vss}
T {CWL3: 120 um} 1340 1720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1830 0 0 {name=CWL4 value=24f m=1}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=lw37 lab=lo4}
C {devices/lab_pin.sym} 1300 1860 0 0 {name=lw38 lab=vss}
T {CWL4: 120 um} 1340 1820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1930 0 0 {name=CWL5 value=24f m=1}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=lw39 lab=lo5}
C {devices/lab_pin.sym} 1300 1960 0 0 {name=lw40 lab=vss}
T {CWL5: 120 um} 1340 1920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2030 0 0 {name=CWL6 value=24f m=1}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=lw41 lab=lo6}
C {devices/lab_pin.sym} 1300 2060 0 0 {name=lw42 lab=vss}
T {CWL6: 120 um} 1340 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2130 0 0 {name=CWL7 value=24f m=1}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=lw43 lab=lo7}
C {devices/lab_pin.sym} 1300 2160 0 0 {name=lw44 lab=vss}
T {CWL7: 120 um} 1340 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2230 0 0 {name=CWL8 value=24f m=1}
C {devices/lab_pin.sym} 1300 2200 0 0 {name=lw45 lab=lo8}
C {devices/lab_pin.sym} 1300 2260 0 0 {name=lw46 lab=vss}
T {CWL8: 120 um} 1340 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2330 0 0 {name=CWL9 value=24f m=1}
C {devices/lab_pin.sym} 1300 2300 0 0 {name=lw47 lab=lo9}
C {devices/lab_pin.sym} 1300 2360 0 0 {name=lw48 lab=vss}
T {CWL9: 120 um} 1340 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2430 0 0 {name=CWL10 value=24f m=1}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=lw49 lab=lo10}
C {devices/lab_pin.sym} 1300 2460 0 0 {name=lw50 lab=vss}
T {CWL10: 120 um} 1340 2420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2530 0 0 {name=CWL11 value=40f m=1}
C {devices/lab_pin.sym} 1300 2500 0 0 {name=lw51 lab=lo11}
C {devices/lab_pin.sym} 1300 2560 0 0 {name=lw52 lab=vss}
T {CWL11: 200 um} 1340 2520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2630 0 0 {name=CWL12 value=40f m=1}
C {devices/lab_pin.sym} 1300 2600 0 0 {name=lw53 lab=lo12}
C {devices/lab_pin.sym} 1300 2660 0 0 {name=lw54 lab=vss}
T {CWL12: 200 um} 1340 2620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2730 0 0 {name=CWL13 value=40f m=1}
C {devices/lab_pin.sym} 1300 2700 0 0 {name=lw55 lab=lo13}
C {devices/lab_pin.sym} 1300 2760 0 0 {name=lw56 lab=vss}
T {CWL13: 200 um} 1340 2720 0 0 0.2 0.2 {}
