* flash code commit and DAC element decoder
.subckt dac_decode vdd vss phi1 phi1b phi2 phi2b cal t1 t2 t3 b1 b2 b3 b4 b5 b6 b7 b8 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13
*.pininfo vdd:B vss:B phi1:I phi1b:I phi2:I phi2b:I cal:I t1:I t2:I t3:I b1:I b2:I b3:I b4:I b5:I b6:I b7:I b8:I d1_0:O d1_1:O d1_2:O d1_3:O d1_4:O d1_5:O d1_6:O d1_7:O hi0:O hi1:O hi2:O hi3:O hi4:O hi5:O hi6:O hi7:O hi8:O hi9:O hi10:O hi11:O hi12:O hi13:O lo0:O lo1:O lo2:O lo3:O lo4:O lo5:O lo6:O lo7:O lo8:O lo9:O lo10:O lo11:O lo12:O lo13:O

* mode and sequence latches, open in phi1
XLCAL vdd vss cal phi1 phi1b cal_l cal_n dig_latch
XLT1 vdd vss t1 phi1 phi1b t1_l t1_n dig_latch
XLT2 vdd vss t2 phi1 phi1b t2_l t2_n dig_latch
XLT3 vdd vss t3 phi1 phi1b t3_l t3_n dig_latch

* forced mid code in calibration, inverted
XF1 vdd vss b1 cal_l f1_n dig_nor2
XF2 vdd vss b2 cal_l f2_n dig_nor2
XF3 vdd vss b3 cal_l f3_n dig_nor2
XF4 vdd vss b4 cal_l f4_n dig_nor2
XF5 vdd vss b5 cal_n f5_n dig_nand2
XF6 vdd vss b6 cal_n f6_n dig_nand2
XF7 vdd vss b7 cal_n f7_n dig_nand2
XF8 vdd vss b8 cal_n f8_n dig_nand2

* sequence units of groups 4 and 5
XS1 vdd vss cal_l t1_l s1_n dig_nand2
XS2 vdd vss cal_l t2_l s2_n dig_nand2
XS3 vdd vss cal_l t3_l s3_n dig_nand2
XG4 vdd vss b4 cal_n b4_n dig_nand2
XU41 vdd vss s1_n b4_n u41 dig_nand2
XU42 vdd vss s2_n b4_n u42 dig_nand2
XU43 vdd vss s3_n b4_n u43 dig_nand2
XU51 vdd vss s1_n f5_n u51 dig_nand2
XU52 vdd vss s2_n f5_n u52 dig_nand2
XU53 vdd vss s3_n f5_n u53 dig_nand2

* commit latches, closed from phi2 rise
* Elements fed by the inverted forced code have q and qb swapped at the output gates.
XLE0 vdd vss f1_n phi2b phi2 e0_q e0_qb dig_latch
XLE1 vdd vss f2_n phi2b phi2 e1_q e1_qb dig_latch
XLE2 vdd vss f3_n phi2b phi2 e2_q e2_qb dig_latch
XLE3 vdd vss u41 phi2b phi2 e3_q e3_qb dig_latch
XLE4 vdd vss u42 phi2b phi2 e4_q e4_qb dig_latch
XLE5 vdd vss u43 phi2b phi2 e5_q e5_qb dig_latch
XLE6 vdd vss f4_n phi2b phi2 e6_q e6_qb dig_latch
XLE7 vdd vss u51 phi2b phi2 e7_q e7_qb dig_latch
XLE8 vdd vss u52 phi2b phi2 e8_q e8_qb dig_latch
XLE9 vdd vss u53 phi2b phi2 e9_q e9_qb dig_latch
XLE10 vdd vss f5_n phi2b phi2 e10_q e10_qb dig_latch
XLE11 vdd vss f6_n phi2b phi2 e11_q e11_qb dig_latch
XLE12 vdd vss f7_n phi2b phi2 e12_q e12_qb dig_latch
XLE13 vdd vss f8_n phi2b phi2 e13_q e13_qb dig_latch

* element drives, both low outside phi2
XH0 vdd vss phi2b e0_q hi0 dig_nor2
XO0 vdd vss phi2b e0_qb lo0 dig_nor2
XH1 vdd vss phi2b e1_q hi1 dig_nor2
XO1 vdd vss phi2b e1_qb lo1 dig_nor2
XH2 vdd vss phi2b e2_q hi2 dig_nor2
XO2 vdd vss phi2b e2_qb lo2 dig_nor2
XH3 vdd vss phi2b e3_qb hi3 dig_nor2
XO3 vdd vss phi2b e3_q lo3 dig_nor2
XH4 vdd vss phi2b e4_qb hi4 dig_nor2
XO4 vdd vss phi2b e4_q lo4 dig_nor2
XH5 vdd vss phi2b e5_qb hi5 dig_nor2
XO5 vdd vss phi2b e5_q lo5 dig_nor2
XH6 vdd vss phi2b e6_q hi6 dig_nor2
XO6 vdd vss phi2b e6_qb lo6 dig_nor2
XH7 vdd vss phi2b e7_qb hi7 dig_nor2
XO7 vdd vss phi2b e7_q lo7 dig_nor2
XH8 vdd vss phi2b e8_qb hi8 dig_nor2
XO8 vdd vss phi2b e8_q lo8 dig_nor2
XH9 vdd vss phi2b e9_qb hi9 dig_nor2
XO9 vdd vss phi2b e9_q lo9 dig_nor2
XH10 vdd vss phi2b e10_q hi10 dig_nor2
XO10 vdd vss phi2b e10_qb lo10 dig_nor2
XH11 vdd vss phi2b e11_q hi11 dig_nor2
XO11 vdd vss phi2b e11_qb lo11 dig_nor2
XH12 vdd vss phi2b e12_q hi12 dig_nor2
XO12 vdd vss phi2b e12_qb lo12 dig_nor2
XH13 vdd vss phi2b e13_q hi13 dig_nor2
XO13 vdd vss phi2b e13_qb lo13 dig_nor2

* d1 output latches, open in phi2, hold for a whole cycle
XLD0 vdd vss e0_q phi2 phi2b d1_0_n d1_0_m dig_latch
XDB0 vdd vss d1_0_n d1_0 logic_inv
XLD1 vdd vss e1_q phi2 phi2b d1_1_n d1_1_m dig_latch
XDB1 vdd vss d1_1_n d1_1 logic_inv
XLD2 vdd vss e2_q phi2 phi2b d1_2_n d1_2_m dig_latch
XDB2 vdd vss d1_2_n d1_2 logic_inv
XLD3 vdd vss e6_q phi2 phi2b d1_3_n d1_3_m dig_latch
XDB3 vdd vss d1_3_n d1_3 logic_inv
XLD4 vdd vss e10_q phi2 phi2b d1_4_n d1_4_m dig_latch
XDB4 vdd vss d1_4_n d1_4 logic_inv
XLD5 vdd vss e11_q phi2 phi2b d1_5_n d1_5_m dig_latch
XDB5 vdd vss d1_5_n d1_5 logic_inv
XLD6 vdd vss e12_q phi2 phi2b d1_6_n d1_6_m dig_latch
XDB6 vdd vss d1_6_n d1_6 logic_inv
XLD7 vdd vss e13_q phi2 phi2b d1_7_n d1_7_m dig_latch
XDB7 vdd vss d1_7_n d1_7 logic_inv
.ends
