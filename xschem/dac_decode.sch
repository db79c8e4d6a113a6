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
T {mode and sequence latches, open in phi1} 0 -10 0 0 0.35 0.35 {}
C {latch_1.sym} 250 170 0 0 {name=XLCAL}
C {devices/lab_pin.sym} 250 110 0 0 {name=l_XLCAL_vdd lab=vdd}
C {devices/lab_pin.sym} 250 230 0 0 {name=l_XLCAL_vss lab=vss}
C {devices/lab_pin.sym} 190 150 0 0 {name=l_XLCAL_d lab=cal}
C {devices/lab_pin.sym} 190 170 0 0 {name=l_XLCAL_en lab=phi1}
C {devices/lab_pin.sym} 190 190 0 0 {name=l_XLCAL_enb lab=phi1b}
C {devices/lab_pin.sym} 310 150 2 0 {name=l_XLCAL_q lab=cal_l}
C {devices/lab_pin.sym} 310 190 2 0 {name=l_XLCAL_qb lab=cal_n}
C {latch_1.sym} 890 170 0 0 {name=XLT1}
C {devices/lab_pin.sym} 890 110 0 0 {name=l_XLT1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 230 0 0 {name=l_XLT1_vss lab=vss}
C {devices/lab_pin.sym} 830 150 0 0 {name=l_XLT1_d lab=t1}
C {devices/lab_pin.sym} 830 170 0 0 {name=l_XLT1_en lab=phi1}
C {devices/lab_pin.sym} 830 190 0 0 {name=l_XLT1_enb lab=phi1b}
C {devices/lab_pin.sym} 950 150 2 0 {name=l_XLT1_q lab=t1_l}
C {devices/lab_pin.sym} 950 190 2 0 {name=l_XLT1_qb lab=t1_n}
C {latch_1.sym} 1530 170 0 0 {name=XLT2}
C {devices/lab_pin.sym} 1530 110 0 0 {name=l_XLT2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 230 0 0 {name=l_XLT2_vss lab=vss}
C {devices/lab_pin.sym} 1470 150 0 0 {name=l_XLT2_d lab=t2}
C {devices/lab_pin.sym} 1470 170 0 0 {name=l_XLT2_en lab=phi1}
C {devices/lab_pin.sym} 1470 190 0 0 {name=l_XLT2_enb lab=phi1b}
C {devices/lab_pin.sym} 1590 150 2 0 {name=l_XLT2_q lab=t2_l}
C {devices/lab_pin.sym} 1590 190 2 0 {name=l_XLT2_qb lab=t2_n}
C {latch_1.sym} 250 830 0 0 {name=XLT3}
C {devices/lab_pin.sym} 250 770 0 0 {name=l_XLT3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 890 0 0 {name=l_XLT3_vss lab=vss}
C {devices/lab_pin.sym} 190 810 0 0 {name=l_XLT3_d lab=t3}
C {devices/lab_pin.sym} 190 830 0 0 {name=l_XLT3_en lab=phi1}
C {devices/lab_pin.sym} 190 850 0 0 {name=l_XLT3_enb lab=phi1b}
C {devices/lab_pin.sym} 310 810 2 0 {name=l_XLT3_q lab=t3_l}
C {devices/lab_pin.sym} 310 850 2 0 {name=l_XLT3_qb lab=t3_n}
T {forced mid code in calibration, inverted} 0 1530 0 0 0.35 0.35 {}
C {nor2_1.sym} 250 1690 0 0 {name=XF1}
C {devices/lab_pin.sym} 250 1640 0 0 {name=l_XF1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 1740 0 0 {name=l_XF1_vss lab=vss}
C {devices/lab_pin.sym} 190 1670 0 0 {name=l_XF1_a lab=b1}
C {devices/lab_pin.sym} 190 1710 0 0 {name=l_XF1_b lab=cal_l}
C {devices/lab_pin.sym} 310 1690 2 0 {name=l_XF1_y lab=f1_n}
C {nor2_1.sym} 890 1690 0 0 {name=XF2}
C {devices/lab_pin.sym} 890 1640 0 0 {name=l_XF2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 1740 0 0 {name=l_XF2_vss lab=vss}
C {devices/lab_pin.sym} 830 1670 0 0 {name=l_XF2_a lab=b2}
C {devices/lab_pin.sym} 830 1710 0 0 {name=l_XF2_b lab=cal_l}
C {devices/lab_pin.sym} 950 1690 2 0 {name=l_XF2_y lab=f2_n}
C {nor2_1.sym} 1530 1690 0 0 {name=XF3}
C {devices/lab_pin.sym} 1530 1640 0 0 {name=l_XF3_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 1740 0 0 {name=l_XF3_vss lab=vss}
C {devices/lab_pin.sym} 1470 1670 0 0 {name=l_XF3_a lab=b3}
C {devices/lab_pin.sym} 1470 1710 0 0 {name=l_XF3_b lab=cal_l}
C {devices/lab_pin.sym} 1590 1690 2 0 {name=l_XF3_y lab=f3_n}
C {nor2_1.sym} 250 2350 0 0 {name=XF4}
C {devices/lab_pin.sym} 250 2300 0 0 {name=l_XF4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 2400 0 0 {name=l_XF4_vss lab=vss}
C {devices/lab_pin.sym} 190 2330 0 0 {name=l_XF4_a lab=b4}
C {devices/lab_pin.sym} 190 2370 0 0 {name=l_XF4_b lab=cal_l}
C {devices/lab_pin.sym} 310 2350 2 0 {name=l_XF4_y lab=f4_n}
C {nand2_1.sym} 890 2350 0 0 {name=XF5}
C {devices/lab_pin.sym} 890 2300 0 0 {name=l_XF5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 2400 0 0 {name=l_XF5_vss lab=vss}
C {devices/lab_pin.sym} 830 2330 0 0 {name=l_XF5_a lab=b5}
C {devices/lab_pin.sym} 830 2370 0 0 {name=l_XF5_b lab=cal_n}
C {devices/lab_pin.sym} 950 2350 2 0 {name=l_XF5_y lab=f5_n}
C {nand2_1.sym} 1530 2350 0 0 {name=XF6}
C {devices/lab_pin.sym} 1530 2300 0 0 {name=l_XF6_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 2400 0 0 {name=l_XF6_vss lab=vss}
C {devices/lab_pin.sym} 1470 2330 0 0 {name=l_XF6_a lab=b6}
C {devices/lab_pin.sym} 1470 2370 0 0 {name=l_XF6_b lab=cal_n}
C {devices/lab_pin.sym} 1590 2350 2 0 {name=l_XF6_y lab=f6_n}
C {nand2_1.sym} 250 3010 0 0 {name=XF7}
C {devices/lab_pin.sym} 250 2960 0 0 {name=l_XF7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3060 0 0 {name=l_XF7_vss lab=vss}
C {devices/lab_pin.sym} 190 2990 0 0 {name=l_XF7_a lab=b7}
C {devices/lab_pin.sym} 190 3030 0 0 {name=l_XF7_b lab=cal_n}
C {devices/lab_pin.sym} 310 3010 2 0 {name=l_XF7_y lab=f7_n}
C {nand2_1.sym} 890 3010 0 0 {name=XF8}
C {devices/lab_pin.sym} 890 2960 0 0 {name=l_XF8_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3060 0 0 {name=l_XF8_vss lab=vss}
C {devices/lab_pin.sym} 830 2990 0 0 {name=l_XF8_a lab=b8}
C {devices/lab_pin.sym} 830 3030 0 0 {name=l_XF8_b lab=cal_n}
C {devices/lab_pin.sym} 950 3010 2 0 {name=l_XF8_y lab=f8_n}
T {sequence units of groups 4 and 5} 0 3730 0 0 0.35 0.35 {}
C {nand2_1.sym} 250 3890 0 0 {name=XS1}
C {devices/lab_pin.sym} 250 3840 0 0 {name=l_XS1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3940 0 0 {name=l_XS1_vss lab=vss}
C {devices/lab_pin.sym} 190 3870 0 0 {name=l_XS1_a lab=cal_l}
C {devices/lab_pin.sym} 190 3910 0 0 {name=l_XS1_b lab=t1_l}
C {devices/lab_pin.sym} 310 3890 2 0 {name=l_XS1_y lab=s1_n}
C {nand2_1.sym} 890 3890 0 0 {name=XS2}
C {devices/lab_pin.sym} 890 3840 0 0 {name=l_XS2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3940 0 0 {name=l_XS2_vss lab=vss}
C {devices/lab_pin.sym} 830 3870 0 0 {name=l_XS2_a lab=cal_l}
C {devices/lab_pin.sym} 830 3910 0 0 {name=l_XS2_b lab=t2_l}
C {devices/lab_pin.sym} 950 3890 2 0 {name=l_XS2_y lab=s2_n}
C {nand2_1.sym} 1530 3890 0 0 {name=XS3}
C {devices/lab_pin.sym} 1530 3840 0 0 {name=l_XS3_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 3940 0 0 {name=l_XS3_vss lab=vss}
C {devices/lab_pin.sym} 1470 3870 0 0 {name=l_XS3_a lab=cal_l}
C {devices/lab_pin.sym} 1470 3910 0 0 {name=l_XS3_b lab=t3_l}
C {devices/lab_pin.sym} 1590 3890 2 0 {name=l_XS3_y lab=s3_n}
C {nand2_1.sym} 250 4550 0 0 {name=XG4}
C {devices/lab_pin.sym} 250 4500 0 0 {name=l_XG4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4600 0 0 {name=l_XG4_vss lab=vss}
C {devices/lab_pin.sym} 190 4530 0 0 {name=l_XG4_a lab=b4}
C {devices/lab_pin.sym} 190 4570 0 0 {name=l_XG4_b lab=cal_n}
C {devices/lab_pin.sym} 310 4550 2 0 {name=l_XG4_y lab=b4_n}
C {nand2_1.sym} 890 4550 0 0 {name=XU41}
C {devices/lab_pin.sym} 890 4500 0 0 {name=l_XU41_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4600 0 0 {name=l_XU41_vss lab=vss}
C {devices/lab_pin.sym} 830 4530 0 0 {name=l_XU41_a lab=s1_n}
C {devices/lab_pin.sym} 830 4570 0 0 {name=l_XU41_b lab=b4_n}
C {devices/lab_pin.sym} 950 4550 2 0 {name=l_XU41_y lab=u41}
C {nand2_1.sym} 1530 4550 0 0 {name=XU42}
C {devices/lab_pin.sym} 1530 4500 0 0 {name=l_XU42_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 4600 0 0 {name=l_XU42_vss lab=vss}
C {devices/lab_pin.sym} 1470 4530 0 0 {name=l_XU42_a lab=s2_n}
C {devices/lab_pin.sym} 1470 4570 0 0 {name=l_XU42_b lab=b4_n}
C {devices/lab_pin.sym} 1590 4550 2 0 {name=l_XU42_y lab=u42}
C {nand2_1.sym} 250 5210 0 0 {name=XU43}
C {devices/lab_pin.sym} 250 5160 0 0 {name=l_XU43_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5260 0 0 {name=l_XU43_vss lab=vss}
C {devices/lab_pin.sym} 190 5190 0 0 {name=l_XU43_a lab=s3_n}
C {devices/lab_pin.sym} 190 5230 0 0 {name=l_XU43_b lab=b4_n}
C {devices/lab_pin.sym} 310 5210 2 0 {name=l_XU43_y lab=u43}
C {nand2_1.sym} 890 5210 0 0 {name=XU51}
C {devices/lab_pin.sym} 890 5160 0 0 {name=l_XU51_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5260 0 0 {name=l_XU51_vss lab=vss}
C {devices/lab_pin.sym} 830 5190 0 0 {name=l_XU51_a lab=s1_n}
C {devices/lab_pin.sym} 830 5230 0 0 {name=l_XU51_b lab=f5_n}
C {devices/lab_pin.sym} 950 5210 2 0 {name=l_XU51_y lab=u51}
C {nand2_1.sym} 1530 5210 0 0 {name=XU52}
C {devices/lab_pin.sym} 1530 5160 0 0 {name=l_XU52_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 5260 0 0 {name=l_XU52_vss lab=vss}
C {devices/lab_pin.sym} 1470 5190 0 0 {name=l_XU52_a lab=s2_n}
C {devices/lab_pin.sym} 1470 5230 0 0 {name=l_XU52_b lab=f5_n}
C {devices/lab_pin.sym} 1590 5210 2 0 {name=l_XU52_y lab=u52}
C {nand2_1.sym} 250 5870 0 0 {name=XU53}
C {devices/lab_pin.sym} 250 5820 0 0 {name=l_XU53_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5920 0 0 {name=l_XU53_vss lab=vss}
C {devices/lab_pin.sym} 190 5850 0 0 {name=l_XU53_a lab=s3_n}
C {devices/lab_pin.sym} 190 5890 0 0 {name=l_XU53_b lab=f5_n}
C {devices/lab_pin.sym} 310 5870 2 0 {name=l_XU53_y lab=u53}
T {commit latches, closed from phi2 rise} 0 6590 0 0 0.35 0.35 {}
T {Elements fed by the inverted forced code have q and qb swapped at the output gates.} 700 6590 0 0 0.2 0.2 {}
C {latch_1.sym} 250 6770 0 0 {name=XLE0}
C {devices/lab_pin.sym} 250 6710 0 0 {name=l_XLE0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6830 0 0 {name=l_XLE0_vss lab=vss}
C {devices/lab_pin.sym} 190 6750 0 0 {name=l_XLE0_d lab=f1_n}
C {devices/lab_pin.sym} 190 6770 0 0 {name=l_XLE0_en lab=phi2b}
C {devices/lab_pin.sym} 190 6790 0 0 {name=l_XLE0_enb lab=phi2}
C {devices/lab_pin.sym} 310 6750 2 0 {name=l_XLE0_q lab=e0_q}
C {devices/lab_pin.sym} 310 6790 2 0 {name=l_XLE0_qb lab=e0_qb}
C {latch_1.sym} 890 6770 0 0 {name=XLE1}
C {devices/lab_pin.sym} 890 6710 0 0 {name=l_XLE1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 6830 0 0 {name=l_XLE1_vss lab=vss}
C {devices/lab_pin.sym} 830 6750 0 0 {name=l_XLE1_d lab=f2_n}
C {devices/lab_pin.sym} 830 6770 0 0 {name=l_XLE1_en lab=phi2b}
C {devices/lab_pin.sym} 830 6790 0 0 {name=l_XLE1_enb lab=phi2}
C {devices/lab_pin.sym} 950 6750 2 0 {name=l_XLE1_q lab=e1_q}
C {devices/lab_pin.sym} 950 6790 2 0 {name=l_XLE1_qb lab=e1_qb}
C {latch_1.sym} 1530 6770 0 0 {name=XLE2}
C {devices/lab_pin.sym} 1530 6710 0 0 {name=l_XLE2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 6830 0 0 {name=l_XLE2_vss lab=vss}
C {devices/lab_pin.sym} 1470 6750 0 0 {name=l_XLE2_d lab=f3_n}
C {devices/lab_pin.sym} 1470 6770 0 0 {name=l_XLE2_en lab=phi2b}
C {devices/lab_pin.sym} 1470 6790 0 0 {name=l_XLE2_enb lab=phi2}
C {devices/lab_pin.sym} 1590 6750 2 0 {name=l_XLE2_q lab=e2_q}
C {devices/lab_pin.sym} 1590 6790 2 0 {name=l_XLE2_qb lab=e2_qb}
C {latch_1.sym} 250 7430 0 0 {name=XLE3}
C {devices/lab_pin.sym} 250 7370 0 0 {name=l_XLE3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7490 0 0 {name=l_XLE3_vss lab=vss}
C {devices/lab_pin.sym} 190 7410 0 0 {name=l_XLE3_d lab=u41}
C {devices/lab_pin.sym} 190 7430 0 0 {name=l_XLE3_en lab=phi2b}
C {devices/lab_pin.sym} 190 7450 0 0 {name=l_XLE3_enb lab=phi2}
C {devices/lab_pin.sym} 310 7410 2 0 {name=l_XLE3_q lab=e3_q}
C {devices/lab_pin.sym} 310 7450 2 0 {name=l_XLE3_qb lab=e3_qb}
C {latch_1.sym} 890 7430 0 0 {name=XLE4}
C {devices/lab_pin.sym} 890 7370 0 0 {name=l_XLE4_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7490 0 0 {name=l_XLE4_vss lab=vss}
C {devices/lab_pin.sym} 830 7410 0 0 {name=l_XLE4_d lab=u42}
C {devices/lab_pin.sym} 830 7430 0 0 {name=l_XLE4_en lab=phi2b}
C {devices/lab_pin.sym} 830 7450 0 0 {name=l_XLE4_enb lab=phi2}
C {devices/lab_pin.sym} 950 7410 2 0 {name=l_XLE4_q lab=e4_q}
C {devices/lab_pin.sym} 950 7450 2 0 {name=l_XLE4_qb lab=e4_qb}
C {latch_1.sym} 1530 7430 0 0 {name=XLE5}
C {devices/lab_pin.sym} 1530 7370 0 0 {name=l_XLE5_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 7490 0 0 {name=l_XLE5_vss lab=vss}
C {devices/lab_pin.sym} 1470 7410 0 0 {name=l_XLE5_d lab=u43}
C {devices/lab_pin.sym} 1470 7430 0 0 {name=l_XLE5_en lab=phi2b}
C {devices/lab_pin.sym} 1470 7450 0 0 {name=l_XLE5_enb lab=phi2}
C {devices/lab_pin.sym} 1590 7410 2 0 {name=l_XLE5_q lab=e5_q}
C {devices/lab_pin.sym} 1590 7450 2 0 {name=l_XLE5_qb lab=e5_qb}
C {latch_1.sym} 250 8090 0 0 {name=XLE6}
C {devices/lab_pin.sym} 250 8030 0 0 {name=l_XLE6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 8150 0 0 {name=l_XLE6_vss lab=vss}
C {devices/lab_pin.sym} 190 8070 0 0 {name=l_XLE6_d lab=f4_n}
C {devices/lab_pin.sym} 190 8090 0 0 {name=l_XLE6_en lab=phi2b}
C {devices/lab_pin.sym} 190 8110 0 0 {name=l_XLE6_enb lab=phi2}
C {devices/lab_pin.sym} 310 8070 2 0 {name=l_XLE6_q lab=e6_q}
C {devices/lab_pin.sym} 310 8110 2 0 {name=l_XLE6_qb lab=e6_qb}
C {latch_1.sym} 890 8090 0 0 {name=XLE7}
C {devices/lab_pin.sym} 890 8030 0 0 {name=l_XLE7_vdd lab=vdd}
C {devices/lab_pin.sym} 890 8150 0 0 {name=l_XLE7_vss lab=vss}
C {devices/lab_pin.sym} 830 8070 0 0 {name=l_XLE7_d lab=u51}
C {devices/lab_pin.sym} 830 8090 0 0 {name=l_XLE7_en lab=phi2b}
C {devices/lab_pin.sym} 830 8110 0 0 {name=l_XLE7_enb lab=phi2}
C {devices/lab_pin.sym} 950 8070 2 0 {name=l_XLE7_q lab=e7_q}
C {devices/lab_pin.sym} 950 8110 2 0 {name=l_XLE7_qb lab=e7_qb}
C {latch_1.sym} 1530 8090 0 0 {name=XLE8}
C {devices/lab_pin.sym} 1530 8030 0 0 {name=l_XLE8_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 8150 0 0 {name=l_XLE8_vss lab=vss}
C {devices/lab_pin.sym} 1470 8070 0 0 {name=l_XLE8_d lab=u52}
C {devices/lab_pin.sym} 1470 8090 0 0 {name=l_XLE8_en lab=phi2b}
C {devices/lab_pin.sym} 1470 8110 0 0 {name=l_XLE8_enb lab=phi2}
C {devices/lab_pin.sym} 1590 8070 2 0 {name=l_XLE8_q lab=e8_q}
C {devices/lab_pin.sym} 1590 8110 2 0 {name=l_XLE8_qb lab=e8_qb}
C {latch_1.sym} 250 8750 0 0 {name=XLE9}
C {devices/lab_pin.sym} 250 8690 0 0 {name=l_XLE9_vdd lab=vdd}
C {devices/lab_pin.sym} 250 8810 0 0 {name=l_XLE9_vss lab=vss}
C {devices/lab_pin.sym} 190 8730 0 0 {name=l_XLE9_d lab=u53}
C {devices/lab_pin.sym} 190 8750 0 0 {name=l_XLE9_en lab=phi2b}
C {devices/lab_pin.sym} 190 8770 0 0 {name=l_XLE9_enb lab=phi2}
C {devices/lab_pin.sym} 310 8730 2 0 {name=l_XLE9_q lab=e9_q}
C {devices/lab_pin.sym} 310 8770 2 0 {name=l_XLE9_qb lab=e9_qb}
C {latch_1.sym} 890 8750 0 0 {name=XLE10}
C {devices/lab_pin.sym} 890 8690 0 0 {name=l_XLE10_vdd lab=vdd}
C {devices/lab_pin.sym} 890 8810 0 0 {name=l_XLE10_vss lab=vss}
C {devices/lab_pin.sym} 830 8730 0 0 {name=l_XLE10_d lab=f5_n}
C {devices/lab_pin.sym} 830 8750 0 0 {name=l_XLE10_en lab=phi2b}
C {devices/lab_pin.sym} 830 8770 0 0 {name=l_XLE10_enb lab=phi2}
C {devices/lab_pin.sym} 950 8730 2 0 {name=l_XLE10_q lab=e10_q}
C {devices/lab_pin.sym} 950 8770 2 0 {name=l_XLE10_qb lab=e10_qb}
C {latch_1.sym} 1530 8750 0 0 {name=XLE11}
C {devices/lab_pin.sym} 1530 8690 0 0 {name=l_XLE11_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 8810 0 0 {name=l_XLE11_vss lab=vss}
C {devices/lab_pin.sym} 1470 8730 0 0 {name=l_XLE11_d lab=f6_n}
C {devices/lab_pin.sym} 1470 8750 0 0 {name=l_XLE11_en lab=phi2b}
C {devices/lab_pin.sym} 1470 8770 0 0 {name=l_XLE11_enb lab=phi2}
C {devices/lab_pin.sym} 1590 8730 2 0 {name=l_XLE11_q lab=e11_q}
C {devices/lab_pin.sym} 1590 8770 2 0 {name=l_XLE11_qb lab=e11_qb}
C {latch_1.sym} 250 9410 0 0 {name=XLE12}
C {devices/lab_pin.sym} 250 9350 0 0 {name=l_XLE12_vdd lab=vdd}
C {devices/lab_pin.sym} 250 9470 0 0 {name=l_XLE12_vss lab=vss}
C {devices/lab_pin.sym} 190 9390 0 0 {name=l_XLE12_d lab=f7_n}
C {devices/lab_pin.sym} 190 9410 0 0 {name=l_XLE12_en lab=phi2b}
C {devices/lab_pin.sym} 190 9430 0 0 {name=l_XLE12_enb lab=phi2}
C {devices/lab_pin.sym} 310 9390 2 0 {name=l_XLE12_q lab=e12_q}
C {devices/lab_pin.sym} 310 9430 2 0 {name=l_XLE12_qb lab=e12_qb}
C {latch_1.sym} 890 9410 0 0 {name=XLE13}
C {devices/lab_pin.sym} 890 9350 0 0 {name=l_XLE13_vdd lab=vdd}
C {devices/lab_pin.sym} 890 9470 0 0 {name=l_XLE13_vss lab=vss}
C {devices/lab_pin.sym} 830 9390 0 0 {name=l_XLE13_d lab=f8_n}
C {devices/lab_pin.sym} 830 9410 0 0 {name=l_XLE13_en lab=phi2b}
C {devices/lab_pin.sym} 830 9430 0 0 {name=l_XLE13_enb lab=phi2}
C {devices/lab_pin.sym} 950 9390 2 0 {name=l_XLE13_q lab=e13_q}
C {devices/lab_pin.sym} 950 9430 2 0 {name=l_XLE13_qb lab=e13_qb}
T {element drives, both low outside phi2} 0 10110 0 0 0.35 0.35 {}
C {nor2_1.sym} 250 10270 0 0 {name=XH0}
C {devices/lab_pin.sym} 250 10220 0 0 {name=l_XH0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 10320 0 0 {name=l_XH0_vss lab=vss}
C {devices/lab_pin.sym} 190 10250 0 0 {name=l_XH0_a lab=phi2b}
C {devices/lab_pin.sym} 190 10290 0 0 {name=l_XH0_b lab=e0_q}
C {devices/lab_pin.sym} 310 10270 2 0 {name=l_XH0_y lab=hi0}
C {nor2_1.sym} 890 10270 0 0 {name=XO0}
C {devices/lab_pin.sym} 890 10220 0 0 {name=l_XO0_vdd lab=vdd}
C {devices/lab_pin.sym} 890 10320 0 0 {name=l_XO0_vss lab=vss}
C {devices/lab_pin.sym} 830 10250 0 0 {name=l_XO0_a lab=phi2b}
C {devices/lab_pin.sym} 830 10290 0 0 {name=l_XO0_b lab=e0_qb}
C {devices/lab_pin.sym} 950 10270 2 0 {name=l_XO0_y lab=lo0}
C {nor2_1.sym} 1530 10270 0 0 {name=XH1}
C {devices/lab_pin.sym} 1530 10220 0 0 {name=l_XH1_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 10320 0 0 {name=l_XH1_vss lab=vss}
C {devices/lab_pin.sym} 1470 10250 0 0 {name=l_XH1_a lab=phi2b}
C {devices/lab_pin.sym} 1470 10290 0 0 {name=l_XH1_b lab=e1_q}
C {devices/lab_pin.sym} 1590 10270 2 0 {name=l_XH1_y lab=hi1}
C {nor2_1.sym} 250 10930 0 0 {name=XO1}
C {devices/lab_pin.sym} 250 10880 0 0 {name=l_XO1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 10980 0 0 {name=l_XO1_vss lab=vss}
C {devices/lab_pin.sym} 190 10910 0 0 {name=l_XO1_a lab=phi2b}
C {devices/lab_pin.sym} 190 10950 0 0 {name=l_XO1_b lab=e1_qb}
C {devices/lab_pin.sym} 310 10930 2 0 {name=l_XO1_y lab=lo1}
C {nor2_1.sym} 890 10930 0 0 {name=XH2}
C {devices/lab_pin.sym} 890 10880 0 0 {name=l_XH2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 10980 0 0 {name=l_XH2_vss lab=vss}
C {devices/lab_pin.sym} 830 10910 0 0 {name=l_XH2_a lab=phi2b}
C {devices/lab_pin.sym} 830 10950 0 0 {name=l_XH2_b lab=e2_q}
C {devices/lab_pin.sym} 950 10930 2 0 {name=l_XH2_y lab=hi2}
C {nor2_1.sym} 1530 10930 0 0 {name=XO2}
C {devices/lab_pin.sym} 1530 10880 0 0 {name=l_XO2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 10980 0 0 {name=l_XO2_vss lab=vss}
C {devices/lab_pin.sym} 1470 10910 0 0 {name=l_XO2_a lab=phi2b}
C {devices/lab_pin.sym} 1470 10950 0 0 {name=l_XO2_b lab=e2_qb}
C {devices/lab_pin.sym} 1590 10930 2 0 {name=l_XO2_y lab=lo2}
C {nor2_1.sym} 250 11590 0 0 {name=XH3}
C {devices/lab_pin.sym} 250 11540 0 0 {name=l_XH3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 11640 0 0 {name=l_XH3_vss lab=vss}
C {devices/lab_pin.sym} 190 11570 0 0 {name=l_XH3_a lab=phi2b}
C {devices/lab_pin.sym} 190 11610 0 0 {name=l_XH3_b lab=e3_qb}
C {devices/lab_pin.sym} 310 11590 2 0 {name=l_XH3_y lab=hi3}
C {nor2_1.sym} 890 11590 0 0 {name=XO3}
C {devices/lab_pin.sym} 890 11540 0 0 {name=l_XO3_vdd lab=vdd}
C {devices/lab_pin.sym} 890 11640 0 0 {name=l_XO3_vss lab=vss}
C {devices/lab_pin.sym} 830 11570 0 0 {name=l_XO3_a lab=phi2b}
C {devices/lab_pin.sym} 830 11610 0 0 {name=l_XO3_b lab=e3_q}
C {devices/lab_pin.sym} 950 11590 2 0 {name=l_XO3_y lab=lo3}
C {nor2_1.sym} 1530 11590 0 0 {name=XH4}
C {devices/lab_pin.sym} 1530 11540 0 0 {name=l_XH4_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 11640 0 0 {name=l_XH4_vss lab=vss}
C {devices/lab_pin.sym} 1470 11570 0 0 {name=l_XH4_a lab=phi2b}
C {devices/lab_pin.sym} 1470 11610 0 0 {name=l_XH4_b lab=e4_qb}
C {devices/lab_pin.sym} 1590 11590 2 0 {name=l_XH4_y lab=hi4}
C {nor2_1.sym} 250 12250 0 0 {name=XO4}
C {devices/lab_pin.sym} 250 12200 0 0 {name=l_XO4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 12300 0 0 {name=l_XO4_vss lab=vss}
C {devices/lab_pin.sym} 190 12230 0 0 {name=l_XO4_a lab=phi2b}
C {devices/lab_pin.sym} 190 12270 0 0 {name=l_XO4_b lab=e4_q}
C {devices/lab_pin.sym} 310 12250 2 0 {name=l_XO4_y lab=lo4}
C {nor2_1.sym} 890 12250 0 0 {name=XH5}
C {devices/lab_pin.sym} 890 12200 0 0 {name=l_XH5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 12300 0 0 {name=l_XH5_vss lab=vss}
C {devices/lab_pin.sym} 830 12230 0 0 {name=l_XH5_a lab=phi2b}
C {devices/lab_pin.sym} 830 12270 0 0 {name=l_XH5_b lab=e5_qb}
C {devices/lab_pin.sym} 950 12250 2 0 {name=l_XH5_y lab=hi5}
C {nor2_1.sym} 1530 12250 0 0 {name=XO5}
C {devices/lab_pin.sym} 1530 12200 0 0 {name=l_XO5_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 12300 0 0 {name=l_XO5_vss lab=vss}
C {devices/lab_pin.sym} 1470 12230 0 0 {name=l_XO5_a lab=phi2b}
C {devices/lab_pin.sym} 1470 12270 0 0 {name=l_XO5_b lab=e5_q}
C {devices/lab_pin.sym} 1590 12250 2 0 {name=l_XO5_y lab=lo5}
C {nor2_1.sym} 250 12910 0 0 {name=XH6}
C {devices/lab_pin.sym} 250 12860 0 0 {name=l_XH6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 12960 0 0 {name=l_XH6_vss lab=vss}
C {devices/lab_pin.sym} 190 12890 0 0 {name=l_XH6_a lab=phi2b}
C {devices/lab_pin.sym} 190 12930 0 0 {name=l_XH6_b lab=e6_q}
C {devices/lab_pin.sym} 310 12910 2 0 {name=l_XH6_y lab=hi6}
C {nor2_1.sym} 890 12910 0 0 {name=XO6}
C {devices/lab_pin.sym} 890 12860 0 0 {name=l_XO6_vdd lab=vdd}
C {devices/lab_pin.sym} 890 12960 0 0 {name=l_XO6_vss lab=vss}
C {devices/lab_pin.sym} 830 12890 0 0 {name=l_XO6_a lab=phi2b}
C {devices/lab_pin.sym} 830 12930 0 0 {name=l_XO6_b lab=e6_qb}
C {devices/lab_pin.sym} 950 12910 2 0 {name=l_XO6_y lab=lo6}
C {nor2_1.sym} 1530 12910 0 0 {name=XH7}
C {devices/lab_pin.sym} 1530 12860 0 0 {name=l_XH7_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 12960 0 0 {name=l_XH7_vss lab=vss}
C {devices/lab_pin.sym} 1470 12890 0 0 {name=l_XH7_a lab=phi2b}
C {devices/lab_pin.sym} 1470 12930 0 0 {name=l_XH7_b lab=e7_qb}
C {devices/lab_pin.sym} 1590 12910 2 0 {name=l_XH7_y lab=hi7}
C {nor2_1.sym} 250 13570 0 0 {name=XO7}
C {devices/lab_pin.sym} 250 13520 0 0 {name=l_XO7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 13620 0 0 {name=l_XO7_vss lab=vss}
C {devices/lab_pin.sym} 190 13550 0 0 {name=l_XO7_a lab=phi2b}
C {devices/lab_pin.sym} 190 13590 0 0 {name=l_XO7_b lab=e7_q}
C {devices/lab_pin.sym} 310 13570 2 0 {name=l_XO7_y lab=lo7}
C {nor2_1.sym} 890 13570 0 0 {name=XH8}
C {devices/lab_pin.sym} 890 13520 0 0 {name=l_XH8_vdd lab=vdd}
C {devices/lab_pin.sym} 890 13620 0 0 {name=l_XH8_vss lab=vss}
C {devices/lab_pin.sym} 830 13550 0 0 {name=l_XH8_a lab=phi2b}
C {devices/lab_pin.sym} 830 13590 0 0 {name=l_XH8_b lab=e8_qb}
C {devices/lab_pin.sym} 950 13570 2 0 {name=l_XH8_y lab=hi8}
C {nor2_1.sym} 1530 13570 0 0 {name=XO8}
C {devices/lab_pin.sym} 1530 13520 0 0 {name=l_XO8_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 13620 0 0 {name=l_XO8_vss lab=vss}
C {devices/lab_pin.sym} 1470 13550 0 0 {name=l_XO8_a lab=phi2b}
C {devices/lab_pin.sym} 1470 13590 0 0 {name=l_XO8_b lab=e8_q}
C {devices/lab_pin.sym} 1590 13570 2 0 {name=l_XO8_y lab=lo8}
C {nor2_1.sym} 250 14230 0 0 {name=XH9}
C {devices/lab_pin.sym} 250 14180 0 0 {name=l_XH9_vdd lab=vdd}
C {devices/lab_pin.sym} 250 14280 0 0 {name=l_XH9_vss lab=vss}
C {devices/lab_pin.sym} 190 14210 0 0 {name=l_XH9_a lab=phi2b}
C {devices/lab_pin.sym} 190 14250 0 0 {name=l_XH9_b lab=e9_qb}
C {devices/lab_pin.sym} 310 14230 2 0 {name=l_XH9_y lab=hi9}
C {nor2_1.sym} 890 14230 0 0 {name=XO9}
C {devices/lab_pin.sym} 890 14180 0 0 {name=l_XO9_vdd lab=vdd}
C {devices/lab_pin.sym} 890 14280 0 0 {name=l_XO9_vss lab=vss}
C {devices/lab_pin.sym} 830 14210 0 0 {name=l_XO9_a lab=phi2b}
C {devices/lab_pin.sym} 830 14250 0 0 {name=l_XO9_b lab=e9_q}
C {devices/lab_pin.sym} 950 14230 2 0 {name=l_XO9_y lab=lo9}
C {nor2_1.sym} 1530 14230 0 0 {name=XH10}
C {devices/lab_pin.sym} 1530 14180 0 0 {name=l_XH10_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 14280 0 0 {name=l_XH10_vss lab=vss}
C {devices/lab_pin.sym} 1470 14210 0 0 {name=l_XH10_a lab=phi2b}
C {devices/lab_pin.sym} 1470 14250 0 0 {name=l_XH10_b lab=e10_q}
C {devices/lab_pin.sym} 1590 14230 2 0 {name=l_XH10_y lab=hi10}
C {nor2_1.sym} 250 14890 0 0 {name=XO10}
C {devices/lab_pin.sym} 250 14840 0 0 {name=l_XO10_vdd lab=vdd}
C {devices/lab_pin.sym} 250 14940 0 0 {name=l_XO10_vss lab=vss}
C {devices/lab_pin.sym} 190 14870 0 0 {name=l_XO10_a lab=phi2b}
C {devices/lab_pin.sym} 190 14910 0 0 {name=l_XO10_b lab=e10_qb}
C {devices/lab_pin.sym} 310 14890 2 0 {name=l_XO10_y lab=lo10}
C {nor2_1.sym} 890 14890 0 0 {name=XH11}
C {devices/lab_pin.sym} 890 14840 0 0 {name=l_XH11_vdd lab=vdd}
C {devices/lab_pin.sym} 890 14940 0 0 {name=l_XH11_vss lab=vss}
C {devices/lab_pin.sym} 830 14870 0 0 {name=l_XH11_a lab=phi2b}
C {devices/lab_pin.sym} 830 14910 0 0 {name=l_XH11_b lab=e11_q}
C {devices/lab_pin.sym} 950 14890 2 0 {name=l_XH11_y lab=hi11}
C {nor2_1.sym} 1530 14890 0 0 {name=XO11}
C {devices/lab_pin.sym} 1530 14840 0 0 {name=l_XO11_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 14940 0 0 {name=l_XO11_vss lab=vss}
C {devices/lab_pin.sym} 1470 14870 0 0 {name=l_XO11_a lab=phi2b}
C {devices/lab_pin.sym} 1470 14910 0 0 {name=l_XO11_b lab=e11_qb}
C {devices/lab_pin.sym} 1590 14890 2 0 {name=l_XO11_y lab=lo11}
C {nor2_1.sym} 250 15550 0 0 {name=XH12}
C {devices/lab_pin.sym} 250 15500 0 0 {name=l_XH12_vdd lab=vdd}
C {devices/lab_pin.sym} 250 15600 0 0 {name=l_XH12_vss lab=vss}
C {devices/lab_pin.sym} 190 15530 0 0 {name=l_XH12_a lab=phi2b}
C {devices/lab_pin.sym} 190 15570 0 0 {name=l_XH12_b lab=e12_q}
C {devices/lab_pin.sym} 310 15550 2 0 {name=l_XH12_y lab=hi12}
C {nor2_1.sym} 890 15550 0 0 {name=XO12}
C {devices/lab_pin.sym} 890 15500 0 0 {name=l_XO12_vdd lab=vdd}
C {devices/lab_pin.sym} 890 15600 0 0 {name=l_XO12_vss lab=vss}
C {devices/lab_pin.sym} 830 15530 0 0 {name=l_XO12_a lab=phi2b}
C {devices/lab_pin.sym} 830 15570 0 0 {name=l_XO12_b lab=e12_qb}
C {devices/lab_pin.sym} 950 15550 2 0 {name=l_XO12_y lab=lo12}
C {nor2_1.sym} 1530 15550 0 0 {name=XH13}
C {devices/lab_pin.sym} 1530 15500 0 0 {name=l_XH13_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 15600 0 0 {name=l_XH13_vss lab=vss}
C {devices/lab_pin.sym} 1470 15530 0 0 {name=l_XH13_a lab=phi2b}
C {devices/lab_pin.sym} 1470 15570 0 0 {name=l_XH13_b lab=e13_q}
C {devices/lab_pin.sym} 1590 15550 2 0 {name=l_XH13_y lab=hi13}
C {nor2_1.sym} 250 16210 0 0 {name=XO13}
C {devices/lab_pin.sym} 250 16160 0 0 {name=l_XO13_vdd lab=vdd}
C {devices/lab_pin.sym} 250 16260 0 0 {name=l_XO13_vss lab=vss}
C {devices/lab_pin.sym} 190 16190 0 0 {name=l_XO13_a lab=phi2b}
C {devices/lab_pin.sym} 190 16230 0 0 {name=l_XO13_b lab=e13_qb}
C {devices/lab_pin.sym} 310 16210 2 0 {name=l_XO13_y lab=lo13}
T {d1 output latches, open in phi2, hold for a whole cycle} 0 16930 0 0 0.35 0.35 {}
C {latch_1.sym} 250 17110 0 0 {name=XLD0}
C {devices/lab_pin.sym} 250 17050 0 0 {name=l_XLD0_vdd lab=vdd}
C {devices/lab_pin.sym} 250 17170 0 0 {name=l_XLD0_vss lab=vss}
C {devices/lab_pin.sym} 190 17090 0 0 {name=l_XLD0_d lab=e0_q}
C {devices/lab_pin.sym} 190 17110 0 0 {name=l_XLD0_en lab=phi2}
C {devices/lab_pin.sym} 190 17130 0 0 {name=l_XLD0_enb lab=phi2b}
C {devices/lab_pin.sym} 310 17090 2 0 {name=l_XLD0_q lab=d1_0_n}
C {devices/lab_pin.sym} 310 17130 2 0 {name=l_XLD0_qb lab=d1_0_m}
C {inv_2.sym} 890 17080 0 0 {name=XDB0}
C {devices/lab_pin.sym} 890 17050 0 0 {name=l_XDB0_vdd lab=vdd}
C {devices/lab_pin.sym} 890 17110 0 0 {name=l_XDB0_vss lab=vss}
C {devices/lab_pin.sym} 850 17080 0 0 {name=l_XDB0_a lab=d1_0_n}
C {devices/lab_pin.sym} 930 17080 2 0 {name=l_XDB0_y lab=d1_0}
C {latch_1.sym} 1530 17110 0 0 {name=XLD1}
C {devices/lab_pin.sym} 1530 17050 0 0 {name=l_XLD1_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 17170 0 0 {name=l_XLD1_vss lab=vss}
C {devices/lab_pin.sym} 1470 17090 0 0 {name=l_XLD1_d lab=e1_q}
C {devices/lab_pin.sym} 1470 17110 0 0 {name=l_XLD1_en lab=phi2}
C {devices/lab_pin.sym} 1470 17130 0 0 {name=l_XLD1_enb lab=phi2b}
C {devices/lab_pin.sym} 1590 17090 2 0 {name=l_XLD1_q lab=d1_1_n}
C {devices/lab_pin.sym} 1590 17130 2 0 {name=l_XLD1_qb lab=d1_1_m}
C {inv_2.sym} 250 17740 0 0 {name=XDB1}
C {devices/lab_pin.sym} 250 17710 0 0 {name=l_XDB1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 17770 0 0 {name=l_XDB1_vss lab=vss}
C {devices/lab_pin.sym} 210 17740 0 0 {name=l_XDB1_a lab=d1_1_n}
C {devices/lab_pin.sym} 290 17740 2 0 {name=l_XDB1_y lab=d1_1}
C {latch_1.sym} 890 17770 0 0 {name=XLD2}
C {devices/lab_pin.sym} 890 17710 0 0 {name=l_XLD2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 17830 0 0 {name=l_XLD2_vss lab=vss}
C {devices/lab_pin.sym} 830 17750 0 0 {name=l_XLD2_d lab=e2_q}
C {devices/lab_pin.sym} 830 17770 0 0 {name=l_XLD2_en lab=phi2}
C {devices/lab_pin.sym} 830 17790 0 0 {name=l_XLD2_enb lab=phi2b}
C {devices/lab_pin.sym} 950 17750 2 0 {name=l_XLD2_q lab=d1_2_n}
C {devices/lab_pin.sym} 950 17790 2 0 {name=l_XLD2_qb lab=d1_2_m}
C {inv_2.sym} 1530 17740 0 0 {name=XDB2}
C {devices/lab_pin.sym} 1530 17710 0 0 {name=l_XDB2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 17770 0 0 {name=l_XDB2_vss lab=vss}
C {devices/lab_pin.sym} 1490 17740 0 0 {name=l_XDB2_a lab=d1_2_n}
C {devices/lab_pin.sym} 1570 17740 2 0 {name=l_XDB2_y lab=d1_2}
C {latch_1.sym} 250 18430 0 0 {name=XLD3}
C {devices/lab_pin.sym} 250 18370 0 0 {name=l_XLD3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 18490 0 0 {name=l_XLD3_vss lab=vss}
C {devices/lab_pin.sym} 190 18410 0 0 {name=l_XLD3_d lab=e6_q}
C {devices/lab_pin.sym} 190 18430 0 0 {name=l_XLD3_en lab=phi2}
C {devices/lab_pin.sym} 190 18450 0 0 {name=l_XLD3_enb lab=phi2b}
C {devices/lab_pin.sym} 310 18410 2 0 {name=l_XLD3_q lab=d1_3_n}
C {devices/lab_pin.sym} 310 18450 2 0 {name=l_XLD3_qb lab=d1_3_m}
C {inv_2.sym} 890 18400 0 0 {name=XDB3}
C {devices/lab_pin.sym} 890 18370 0 0 {name=l_XDB3_vdd lab=vdd}
C {devices/lab_pin.sym} 890 18430 0 0 {name=l_XDB3_vss lab=vss}
C {devices/lab_pin.sym} 850 18400 0 0 {name=l_XDB3_a lab=d1_3_n}
C {devices/lab_pin.sym} 930 18400 2 0 {name=l_XDB3_y lab=d1_3}
C {latch_1.sym} 1530 18430 0 0 {name=XLD4}
C {devices/lab_pin.sym} 1530 18370 0 0 {name=l_XLD4_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 18490 0 0 {name=l_XLD4_vss lab=vss}
C {devices/lab_pin.sym} 1470 18410 0 0 {name=l_XLD4_d lab=e10_q}
C {devices/lab_pin.sym} 1470 18430 0 0 {name=l_XLD4_en lab=phi2}
C {devices/lab_pin.sym} 1470 18450 0 0 {name=l_XLD4_enb lab=phi2b}
C {devices/lab_pin.sym} 1590 18410 2 0 {name=l_XLD4_q lab=d1_4_n}
C {devices/lab_pin.sym} 1590 18450 2 0 {name=l_XLD4_qb lab=d1_4_m}
C {inv_2.sym} 250 19060 0 0 {name=XDB4}
C {devices/lab_pin.sym} 250 19030 0 0 {name=l_XDB4_vdd lab=vdd}
C {devices/lab_pin.sym} 250 19090 0 0 {name=l_XDB4_vss lab=vss}
C {devices/lab_pin.sym} 210 19060 0 0 {name=l_XDB4_a lab=d1_4_n}
C {devices/lab_pin.sym} 290 19060 2 0 {name=l_XDB4_y lab=d1_4}
C {latch_1.sym} 890 19090 0 0 {name=XLD5}
C {devices/lab_pin.sym} 890 19030 0 0 {name=l_XLD5_vdd lab=vdd}
C {devices/lab_pin.sym} 890 19150 0 0 {name=l_XLD5_vss lab=vss}
C {devices/lab_pin.sym} 830 19070 0 0 {name=l_XLD5_d lab=e11_q}
C {devices/lab_pin.sym} 830 19090 0 0 {name=l_XLD5_en lab=phi2}
C {devices/lab_pin.sym} 830 19110 0 0 {name=l_XLD5_enb lab=phi2b}
C {devices/lab_pin.sym} 950 19070 2 0 {name=l_XLD5_q lab=d1_5_n}
C {devices/lab_pin.sym} 950 19110 2 0 {name=l_XLD5_qb lab=d1_5_m}
C {inv_2.sym} 1530 19060 0 0 {name=XDB5}
C {devices/lab_pin.sym} 1530 19030 0 0 {name=l_XDB5_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 19090 0 0 {name=l_XDB5_vss lab=vss}
C {devices/lab_pin.sym} 1490 19060 0 0 {name=l_XDB5_a lab=d1_5_n}
C {devices/lab_pin.sym} 1570 19060 2 0 {name=l_XDB5_y lab=d1_5}
C {latch_1.sym} 250 19750 0 0 {name=XLD6}
C {devices/lab_pin.sym} 250 19690 0 0 {name=l_XLD6_vdd lab=vdd}
C {devices/lab_pin.sym} 250 19810 0 0 {name=l_XLD6_vss lab=vss}
C {devices/lab_pin.sym} 190 19730 0 0 {name=l_XLD6_d lab=e12_q}
C {devices/lab_pin.sym} 190 19750 0 0 {name=l_XLD6_en lab=phi2}
C {devices/lab_pin.sym} 190 19770 0 0 {name=l_XLD6_enb lab=phi2b}
C {devices/lab_pin.sym} 310 19730 2 0 {name=l_XLD6_q lab=d1_6_n}
C {devices/lab_pin.sym} 310 19770 2 0 {name=l_XLD6_qb lab=d1_6_m}
C {inv_2.sym} 890 19720 0 0 {name=XDB6}
C {devices/lab_pin.sym} 890 19690 0 0 {name=l_XDB6_vdd lab=vdd}
C {devices/lab_pin.sym} 890 19750 0 0 {name=l_XDB6_vss lab=vss}
C {devices/lab_pin.sym} 850 19720 0 0 {name=l_XDB6_a lab=d1_6_n}
C {devices/lab_pin.sym} 930 19720 2 0 {name=l_XDB6_y lab=d1_6}
C {latch_1.sym} 1530 19750 0 0 {name=XLD7}
C {devices/lab_pin.sym} 1530 19690 0 0 {name=l_XLD7_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 19810 0 0 {name=l_XLD7_vss lab=vss}
C {devices/lab_pin.sym} 1470 19730 0 0 {name=l_XLD7_d lab=e13_q}
C {devices/lab_pin.sym} 1470 19750 0 0 {name=l_XLD7_en lab=phi2}
C {devices/lab_pin.sym} 1470 19770 0 0 {name=l_XLD7_enb lab=phi2b}
C {devices/lab_pin.sym} 1590 19730 2 0 {name=l_XLD7_q lab=d1_7_n}
C {devices/lab_pin.sym} 1590 19770 2 0 {name=l_XLD7_qb lab=d1_7_m}
C {inv_2.sym} 250 20380 0 0 {name=XDB7}
C {devices/lab_pin.sym} 250 20350 0 0 {name=l_XDB7_vdd lab=vdd}
C {devices/lab_pin.sym} 250 20410 0 0 {name=l_XDB7_vss lab=vss}
C {devices/lab_pin.sym} 210 20380 0 0 {name=l_XDB7_a lab=d1_7_n}
C {devices/lab_pin.sym} 290 20380 2 0 {name=l_XDB7_y lab=d1_7}
